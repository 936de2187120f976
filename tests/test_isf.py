import math
import re
from pathlib import Path

import numpy as np
import pytest

from pipit import isf

CASES = Path(__file__).parent / "cases"
HERTZ = 5.8e9


def sine_edges(count, hertz=HERTZ, start=0.0):
    return start + np.arange(count) / hertz


def test_schedule_steps_once_round_the_cycle():
    starts, stop = isf.schedule(HERTZ)
    assert len(starts) == isf.POINTS and starts[0] == isf.FIRST_S
    cycles = (starts - starts[0]) * HERTZ
    assert np.allclose(cycles % 1, np.arange(isf.POINTS) / isf.POINTS)
    assert stop == pytest.approx(starts[-1] + isf.SPACING_CYCLES / HERTZ)


def test_stimulus_carries_the_charge():
    line = isf.stimulus("qn", [8e-9, 12e-9], 2e-15)
    assert line.startswith("Iisf 0 qn pwl(")
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(4e-15, rel=1e-6)
    assert np.all(np.diff(time) > 0)


def test_crossings_and_cycle_phase_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    edges = isf.crossings(time, np.sin(2 * np.pi * HERTZ * time - 0.3))
    assert edges[0] == pytest.approx(0.3 / (2 * np.pi * HERTZ), abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / HERTZ), abs=1e-15)
    at = edges[2] + np.array([0.25, 0.75]) / HERTZ
    assert isf.cycle_phase(edges, at) == pytest.approx([np.pi / 2, 3 * np.pi / 2])
    with pytest.raises(isf.IsfError):
        isf.cycle_phase(edges, [edges[-1] + 0.5 / HERTZ])


def kicked(reference, starts, steps, ring=0.0):
    """Perturbed crossings: each step advances the phase, with a ringing that dies out in about 1 ns."""
    lead = np.zeros_like(reference)
    for start, step in zip(starts, steps):
        after = reference > start
        lead[after] += step * (1 + ring * np.exp(-(reference[after] - start) / 0.3e-9))
    return reference - lead / (2 * np.pi * HERTZ)


def test_phase_shifts_recover_the_steps_and_their_sign():
    starts, stop = isf.schedule(HERTZ)
    reference = sine_edges(int(stop * HERTZ) + 2)
    steps = 1e-3 * np.cos(np.arange(isf.POINTS) * 2 * np.pi / isf.POINTS + 0.4) + 2e-4
    found = isf.phase_shifts(reference, kicked(reference, starts, steps, ring=0.5), HERTZ, starts, stop)
    assert found == pytest.approx(steps, abs=1e-6)
    delayed = isf.phase_shifts(reference, kicked(reference, starts, -steps), HERTZ, starts, stop)
    assert delayed == pytest.approx(-steps, abs=1e-9)


def test_phase_shifts_fail_on_unusable_runs():
    starts, stop = isf.schedule(HERTZ)
    reference = sine_edges(int(stop * HERTZ) + 2)
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference, reference[:1], HERTZ, starts, stop)
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference[reference < starts[3]], reference, HERTZ, starts, stop)
    early = reference.copy()
    early[5] -= 1e-13
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference, early, HERTZ, starts, stop)
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference, reference + 0.4 / HERTZ, HERTZ, starts, stop)


def test_fourier_fit_of_a_known_isf():
    x = 2 * np.pi * np.arange(16) / 16 + 0.1
    gamma = 0.1 + np.cos(x) - 0.3 * np.sin(2 * x) + 0.05 * np.cos(7 * x)
    fine = isf.grid()
    fitted = isf.evaluate(isf.fourier_fit(x, gamma), fine)
    assert fitted == pytest.approx(0.1 + np.cos(fine) - 0.3 * np.sin(2 * fine) + 0.05 * np.cos(7 * fine), abs=1e-9)
    assert isf.rms(fitted) == pytest.approx(math.sqrt(0.01 + 0.5 + 0.045 + 0.00125))
    with pytest.raises(isf.IsfError):
        isf.fourier_fit(x[:14], gamma[:14])


def test_tank_capacitance_of_a_known_rlc():
    hertz = np.linspace(4e9, 8e9, 801)
    rp, peak, q = 240.0, 5.5e9, 7.0
    impedance = rp / (1 + 1j * q * (hertz / peak - peak / hertz))
    capacitance, inductance = isf.tank_capacitance(hertz, impedance)
    assert capacitance == pytest.approx(q / (2 * np.pi * peak * rp), rel=1e-6)
    assert inductance == pytest.approx(rp / (q * 2 * np.pi * peak), rel=1e-6)
    with pytest.raises(isf.IsfError):
        isf.tank_capacitance(hertz, np.conj(impedance))


def test_alpha_follows_the_collector_current():
    edges = sine_edges(30)
    time = np.linspace(edges[0], edges[-1], 30001)
    current = 1e-3 * (1 + np.cos(2 * np.pi * HERTZ * time))
    found = isf.alpha(time, current, edges, 1e-3)
    assert found == pytest.approx(np.sqrt(1 + np.cos(isf.grid())), abs=2e-3)
    assert isf.alpha(time, current, edges, 4e-3) == pytest.approx(found / 2, abs=1e-3)
    with pytest.raises(isf.IsfError):
        isf.alpha(time, current, edges, 0.0)
    with pytest.raises(isf.IsfError):
        isf.alpha(time, current, edges[:1], 1e-3)


def noise_vectors(scale=1.0):
    hertz = np.array([1e3, 1e6, 1e9, 1e10])
    gain = np.full(4, 0.01)
    return {
        "frequency": hertz,
        "inoise_spectrum": np.ones(4),
        "onoise_spectrum": gain,
        "onoise_q.xdut.xi.xq1.qnpn13g2": gain * np.sqrt(scale * 5e-23),
        "onoise_q.xdut.xi.xq1.qnpn13g2_ic": gain * np.sqrt(scale * 3e-23),
        "onoise_q.xdut.xi.xq1.qnpn13g2_rbi": gain * np.sqrt(scale * 2e-23),
        "onoise_r.xdut.xli.ra": gain * np.sqrt(np.array([1e-21, 2e-23, 2e-23, 2e-23])),
        "onoise_r.xdut.xli.ra_thermal": gain * np.sqrt(np.full(4, 2e-23)),
    }


def test_noise_parts_split_bjts_only():
    parts = isf.noise_parts(noise_vectors())
    assert set(parts) == {("q.xdut.xi.xq1.qnpn13g2", "ic"), ("q.xdut.xi.xq1.qnpn13g2", "rbi"), ("r.xdut.xli.ra", "")}
    assert parts[("q.xdut.xi.xq1.qnpn13g2", "ic")] == pytest.approx(np.full(4, 3e-23))
    assert isf.shot_like("q.xdut.xi.xq1.qnpn13g2", "ic") and isf.shot_like("q.xdut.xi.xq1.qnpn13g2", "1overfbe")
    assert not isf.shot_like("q.xdut.xi.xq1.qnpn13g2", "rbi") and not isf.shot_like("r.xdut.xli.ra", "")
    with pytest.raises(isf.IsfError):
        isf.noise_parts({"frequency": np.ones(2), "inoise_spectrum": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_active_noise_leaves_out_the_tank_loss():
    on, off = isf.noise_parts(noise_vectors()), isf.noise_parts(noise_vectors(0.25))
    off[("r.xdut.xli.ra", "")] = off[("r.xdut.xli.ra", "")] * 2
    active = isf.active_noise(on, off, noise_vectors()["frequency"], 5e9)
    assert active[("q.xdut.xi.xq1.qnpn13g2", "ic")] == pytest.approx(0.75 * 3e-23)
    assert active[("r.xdut.xli.ra", "")] == 0.0
    with pytest.raises(isf.IsfError):
        isf.active_noise(on, off, noise_vectors()["frequency"], 2e10)


def test_operating_currents_are_read_or_refused():
    log = (CASES / "isf_op.log").read_text()
    devices = ["q.xdut.xi.xq1.qnpn13g2", "q.xdut.xq.xq3.qnpn13g2"]
    assert isf.read_currents(log, devices) == {devices[0]: pytest.approx(6.180656e-4), devices[1]: pytest.approx(5.9e-4)}
    with pytest.raises(isf.IsfError, match="xq4"):
        isf.read_currents(log, devices + ["q.xdut.xi.xq4.qnpn13g2"])
    with pytest.raises(isf.IsfError, match="no operating-point collector current"):
        isf.read_currents((CASES / "isf_op_garbled.log").read_text(), devices[:1])


def test_phase_noise_of_one_known_source():
    # 1e-22 A^2/Hz with Gamma_rms 0.5 on q_max 200 fC at 1 MHz
    expected = 10 * math.log10(1e-22 * 0.25 / (2 * (2e-13) ** 2 * (2 * math.pi * 1e6) ** 2))
    assert isf.phase_noise_dbc([1e6], [(1e-22, 0.5, 0.0, None)], 2e-13)[0] == pytest.approx(expected)
    assert expected == pytest.approx(-111.015, abs=1e-3)
    doubled = isf.phase_noise_dbc([1e6], [(1e-22, 1.0, 0.0, None)], 2e-13)[0]
    assert doubled - expected == pytest.approx(6.0206, abs=1e-3)
    two = isf.phase_noise_dbc([1e6], [(1e-22, 0.5, 0.0, None), (1e-22, 0.5, 0.0, None)], 2e-13)[0]
    assert two - expected == pytest.approx(3.0103, abs=1e-3)
    assert isf.phase_noise_dbc([1e5, 1e6], [(1e-22, 0.5, 0.0, None)], 2e-13) == pytest.approx([expected + 20, expected])


def test_flicker_reaches_the_carrier_through_the_mean():
    white = isf.phase_noise_dbc([1e6], [(1e-22, 0.5, 0.2, np.array([1e-22]))], 2e-13)[0]
    flicker = isf.phase_noise_dbc([1e6], [(1e-22, 0.5, 0.2, np.array([1.1e-21]))], 2e-13)[0]
    assert flicker - white == pytest.approx(10 * math.log10((0.25 + 0.04 * 10) / 0.25))
    assert isf.phase_noise_dbc([1e6], [(1e-22, 0.5, 0.0, np.array([1.1e-21]))], 2e-13)[0] == pytest.approx(white)
    with pytest.raises(isf.IsfError):
        isf.phase_noise_dbc([1e6], [(0.0, 0.5, 0.0, None)], 2e-13)


def test_header_is_the_typical_corner():
    text = isf.header("/kit/models")
    assert text.splitlines()[0] == "* tt"
    assert ".lib /kit/models/cornerHBT.lib hbt_typ" in text
    assert re.search(r"(?m)^\.temp 27$", text) and re.search(r"(?m)^\.param vdd=2.5$", text)
    assert "seed=1" in text


def test_a_missing_run_fails_cleanly(tmp_path, capsys):
    assert isf.main(["--out", str(tmp_path / "run"), "--cells", str(tmp_path / "none.spice")]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "run" / isf.CURVE).exists()
