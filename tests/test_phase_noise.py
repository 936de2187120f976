import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pipit import phase_noise
from pipit.model import BOLTZMANN

CASES = Path(__file__).parent / "cases"


def parallel_tank(hertz, rp_ohm, peak_hz, loaded_q):
    detune = hertz / peak_hz - peak_hz / hertz
    return rp_ohm / (1 + 1j * loaded_q * detune)


def test_tank_reads_a_known_rlc():
    hertz = np.linspace(4e9, 8e9, 801)
    peak_hz, rp_ohm, loaded_q = phase_noise.tank(hertz, parallel_tank(hertz, 230.0, 5.5e9, 7.0))
    assert peak_hz == pytest.approx(5.5e9, rel=1e-3)
    assert rp_ohm == pytest.approx(230.0, rel=1e-3)
    assert loaded_q == pytest.approx(7.0, rel=0.01)


def test_tank_with_the_peak_outside_the_sweep_fails():
    hertz = np.linspace(4e9, 5e9, 201)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.tank(hertz, parallel_tank(hertz, 230.0, 5.5e9, 7.0))


def test_tank_without_half_power_points_fails():
    hertz = np.linspace(5.4e9, 5.6e9, 201)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.tank(hertz, parallel_tank(hertz, 230.0, 5.5e9, 7.0))


def test_flicker_corner_of_a_known_spectrum():
    hertz = np.logspace(3, 7, 81)
    assert phase_noise.flicker_corner(hertz, 2e-20 * (1 + 50e3 / hertz)) == pytest.approx(50e3, rel=1e-6)
    assert phase_noise.flicker_corner(hertz, np.full_like(hertz, 2e-20)) == pytest.approx(0.0, abs=1.0)


def test_density_is_interpolated_and_bounded():
    hertz = np.array([1e9, 1e10])
    assert phase_noise.density_at(hertz, np.array([4e-22, 4e-24]), 10 ** 9.5) == pytest.approx(4e-23)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.density_at(hertz, np.array([4e-22, 4e-24]), 2e10)


def test_noise_factor_against_thermal_noise():
    thermal = 4 * BOLTZMANN * 300.15 / 200.0
    assert phase_noise.noise_factor(3 * thermal, 200.0, 27.0) == pytest.approx(3.0)
    assert phase_noise.noise_factor(thermal, 400.0, 27.0) == pytest.approx(2.0)


def test_temperature_from_the_header():
    assert phase_noise.temperature("* fast_hot\n.option seed=1\n.temp 85\n.param vdd=2.625\n") == 85.0
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.temperature("* tt\n.param vdd=2.5\n")


def test_swing_of_a_known_sine():
    time = np.linspace(0, 30e-9, 30001)
    tank = 0.12 * np.sin(2 * np.pi * 5.7e9 * time)
    hertz, amplitude = phase_noise.swing({"time": time, "v(ip)": 2.5 + tank, "v(in)": 2.5 - tank})
    assert hertz == pytest.approx(5.7e9, rel=1e-4)
    assert amplitude == pytest.approx(0.24, rel=1e-3)


def test_contributions_split_by_block():
    hertz = np.array([1e9, 1e10])
    gain = np.full(2, 0.01)
    vectors = {
        "frequency": hertz,
        "inoise_spectrum": np.full(2, 1.0),
        "onoise_spectrum": gain,
        "onoise_q.xdut.xi.xq1.qnpn13g2": gain * np.sqrt(0.75),
        "onoise_q.xdut.xi.xq1.qnpn13g2_ic": gain * np.sqrt(0.75),
        "onoise_r.xdut.xli.ra": gain * np.sqrt(0.25),
        "onoise_r.xdut.xli.ra_thermal": gain * np.sqrt(0.25),
    }
    shares = phase_noise.contributions(vectors, 5e9)
    assert shares[0] == (pytest.approx(0.75), "xdut.xi")
    assert shares[1] == (pytest.approx(0.25), "xdut.xli")


def test_impedance_and_curve_files(tmp_path):
    table = tmp_path / "z.txt"
    hertz = np.linspace(4e9, 8e9, 101)
    impedance = parallel_tank(hertz, 230.0, 5.5e9, 7.0)
    np.savetxt(table, np.column_stack([hertz, impedance.real, impedance.imag]))
    read_hertz, read_impedance = phase_noise.read_impedance(table)
    assert np.allclose(read_impedance, impedance)

    curve = tmp_path / "curve.csv"
    phase_noise.write_curve(curve, [1e4, 1e6], [-70.0, -100.5])
    offsets, levels = phase_noise.read_curve(curve)
    assert list(offsets) == [1e4, 1e6] and list(levels) == [-70.0, -100.5]


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.read_impedance(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("4e9 19.2\n4.1e9 nonsense\n")
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.read_impedance(garbled)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.read_curve(tmp_path / "none.csv")


def test_rppd_makes_thermal_noise(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, tmp_path / ".spiceinit")
    shutil.copy(CASES / "rppd_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    match = re.search(r"(?m)^noise_ratio = (\S+)", done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    assert float(match[1]) == pytest.approx(1.0, abs=0.02)


class TuneRunner:
    """Stands in for the bench's runner: the tune deck reads 5.0 GHz + 0.6 GHz/V, and other decks are recorded."""

    def __init__(self, folder, header="* tt\n.temp 27\n"):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(header)
        self.calls = []

    def run(self, bench, name, **params):
        self.calls.append((bench, params))
        if bench == "tune":
            return f"f_ghz = {5.0 + 0.6 * params['vtune_set']:.6f}\n"
        raise phase_noise.BenchError(f"{name} is not simulated here")


def test_tuning_finds_the_voltage_for_5_8_ghz(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    runner = TuneRunner(tmp_path)
    vtune, hertz = phase_noise.tuning(runner)
    assert vtune == pytest.approx(0.8 / 0.6, abs=1e-3)
    assert hertz == pytest.approx(5.8e9, abs=1e6)
    assert all(bench == "tune" for bench, _ in runner.calls)


def test_the_noise_decks_run_at_the_searched_voltage(tmp_path, monkeypatch, capsys):
    runner = TuneRunner(tmp_path)
    monkeypatch.setattr(phase_noise, "Runner", lambda: runner)
    assert phase_noise.main() == 1
    benches = [bench for bench, _ in runner.calls]
    assert benches[-1] == "pn_swing" and set(benches[:-1]) == {"tune"}
    assert runner.calls[-1][1]["vtune_set"] == pytest.approx(0.8 / 0.6, abs=1e-3)
    assert "pn_1mhz_dbc" not in capsys.readouterr().out


def test_a_failed_search_gives_no_figure(tmp_path, monkeypatch, capsys):
    runner = TuneRunner(tmp_path)
    runner.run = lambda bench, name, **params: "no frequency here\n"
    monkeypatch.setattr(phase_noise, "Runner", lambda: runner)
    assert phase_noise.main() == 1
    captured = capsys.readouterr()
    assert "f_ghz" in captured.err and "=" not in captured.out
