import numpy as np
import pytest

from pipit import plots

TOP_LOG = "search 0: vtune 1.0000 V, 5.5198 GHz\nsearch 1: vtune 1.5000 V, 5.9093 GHz\n" \
          "search 2: vtune 2.0000 V, 6.2676 GHz\nsearch 3: vtune 1.3556 V, 5.7521 GHz\n" + "".join(
              f"state {k:2d}: lag {22.5 * k + (0.5 if k == 3 else 0):7.2f} deg, error {(0.5 if k == 3 else 0):+6.2f} deg, "
              f"amplitude {0.340 + 0.001 * k:.3f} V\n" for k in range(16)) + "vtune_v = 1.39964\n"
VCO_LOG = "vtune 0 V: 5.36517 GHz, quadrature error 0.119 deg, swing 0.114 V\n" \
          "vtune 1.25 V: 5.64832 GHz, quadrature error 0.093 deg, swing 0.125 V\n" \
          "vtune 2.5 V: 6.28138 GHz, quadrature error 0.125 deg, swing 0.148 V\n"


def test_states_of_a_known_log():
    lags, errors, amplitudes = plots.read_states(TOP_LOG)
    assert lags[3] == pytest.approx(68.0) and lags[15] == pytest.approx(337.5)
    assert errors[3] == pytest.approx(0.5) and errors[4] == 0
    assert amplitudes[0] == pytest.approx(0.340) and amplitudes[15] == pytest.approx(0.355)


def test_states_with_zero_crossings_and_hd3():
    log = TOP_LOG.replace(" V\n", " V, zero-crossing error  +0.43 deg, HD3  -36.8 dBc\n")
    lags, errors, amplitudes = plots.read_states(log)
    assert lags[3] == pytest.approx(68.0) and amplitudes[15] == pytest.approx(0.355)


def test_a_missing_or_garbled_state_fails():
    with pytest.raises(plots.PlotError):
        plots.read_states(TOP_LOG.replace("state  5:", "state 5 :"))
    with pytest.raises(plots.PlotError):
        plots.read_states(TOP_LOG.replace("amplitude 0.349 V", "amplitude nan V"))
    with pytest.raises(plots.PlotError):
        plots.read_states("")


def test_tuning_points_of_known_logs():
    assert plots.read_search(TOP_LOG)[3] == (1.3556, 5.7521)
    assert plots.read_vco_points(VCO_LOG) == [(0.0, 5.36517), (1.25, 5.64832), (2.5, 6.28138)]
    with pytest.raises(plots.PlotError):
        plots.read_vco_points(VCO_LOG.splitlines()[0])
    with pytest.raises(plots.PlotError):
        plots.read_search("search 0: vtune 1.0000 V\n")


def test_timing_of_a_command_line():
    command = "cd /work/main && bash -e -o pipefail -c 'python3 -m pipit.bench selftest --first 44e-9 --dwell 6e-9 --settle 3e-9'"
    assert plots.read_timing(command) == [44e-9, 6e-9, 3e-9]
    with pytest.raises(plots.PlotError):
        plots.read_timing("python3 -m pipit.bench selftest --first 44e-9 --dwell 6e-9")


def test_cell_sources():
    cells = "* vga_core, extracted by Magic\n.subckt vga_core ip in\n.ends\n.subckt bias iref\n.ends\n"
    assert plots.cell_sources(cells) == "extracted vga_core; schematic bias"
    assert plots.cell_sources(".subckt vga_core ip in\n") == "schematic vga_core"
    assert plots.cell_sources("* nothing\n") is None


def test_detector_phases_of_known_levels():
    first, dwell, settle = 10e-9, 2e-9, 1e-9
    time = np.linspace(0, first + 16 * dwell, 40001)
    state = np.clip(((time - first) // dwell).astype(int), 0, 15)
    theta = np.radians(30.0 + 22.5 * state + np.where(state == 2, 3.0, 0.0))
    vectors = {"time": time, "v(stip)": 0.1 * np.cos(theta), "v(stin)": np.zeros_like(time),
               "v(stqp)": np.zeros_like(time), "v(stqn)": -0.1 * np.sin(theta)}
    phases = plots.detector_phases(vectors, first, dwell, settle)
    assert phases[0] == pytest.approx(0.0, abs=1e-9)
    assert phases[1] == pytest.approx(22.5) and phases[2] == pytest.approx(48.0) and phases[15] == pytest.approx(337.5)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.text(tmp_path / "command.log")
    with pytest.raises(plots.PlotError):
        plots.Run(tmp_path, "test run").bench("top", "tt")
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert not list((tmp_path / "doc").glob("*.png"))


def test_run_label(tmp_path):
    assert plots.run_label(tmp_path) == f"signoff sim, {tmp_path}"
    (tmp_path / "report.json").write_text('{"name": "pipit"}')
    assert plots.run_label(tmp_path) == "signoff run signoff/pipit.toml"
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(plots.PlotError):
        plots.run_label(tmp_path)


def noise_runs(tmp_path):
    from pipit.phase_noise import write_curve

    offsets = [1e4, 1e6, 1e8]
    for corner in plots.CORNERS:
        folder = tmp_path / "pn" / "spec" / "phase_noise" / corner
        folder.mkdir(parents=True)
        write_curve(folder / "pn_curve.csv", offsets, [-60.0, -98.7, -138.7])
        (folder / "cells.spice").write_text("* vga_core, extracted by Magic\n.subckt vga_core ip in\n")
    isf_folder = tmp_path / "isf"
    isf_folder.mkdir()
    write_curve(isf_folder / "isf_curve.csv", offsets, [-65.0, -103.0, -143.0], note="python3 -m pipit.isf")
    (isf_folder / "isf.log").write_text("cells: schematics from build/xschem\npn_1mhz_dbc = -103\n")
    return plots.Run(tmp_path / "pn", "test run"), isf_folder


def test_phase_noise_plot_names_both_runs(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, isf_folder = noise_runs(tmp_path)
    assert plots.isf_label(isf_folder) == f"python3 -m pipit.isf, {isf_folder}, tt, cells: schematics from build/xschem"
    plots.phase_noise(plt, run, tmp_path, isf_folder)
    assert (tmp_path / "phase_noise.png").stat().st_size > 0


def test_phase_noise_plot_fails_without_the_isf_run(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, isf_folder = noise_runs(tmp_path)
    (isf_folder / "isf.log").write_text("pn_1mhz_dbc = -103\n")
    with pytest.raises(plots.PlotError):
        plots.phase_noise(plt, run, tmp_path, isf_folder)
    (isf_folder / "isf_curve.csv").unlink()
    with pytest.raises(plots.PlotError):
        plots.phase_noise(plt, run, tmp_path, isf_folder)
    assert not (tmp_path / "phase_noise.png").exists()
