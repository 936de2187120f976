import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pipit import loops

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(3, 11, 161)


def poles(gain, *corners):
    s = 2j * np.pi * FREQUENCY
    result = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        result /= 1 + s / (2 * np.pi * corner)
    return result


# MARGINS BY HAND
def test_two_pole_loop():
    # T = 100/((1 + s/1 MHz)(1 + s/100 MHz)): |T| = 1 at 78.6 MHz, PM = 180 - 89.27 - 38.17 deg
    result = loops.margins(FREQUENCY, poles(100, 1e6, 100e6))
    assert result["unity_hz"] == pytest.approx(78.6e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(52.56, abs=0.3)
    # the phase never reaches -180 deg, so the margin is read at the top of the sweep:
    # |T| = 100/(1e5 * 1e3)
    assert not result["phase_reached"]
    assert result["gain_margin_db"] == pytest.approx(120.0, abs=0.5)


def test_three_pole_loop():
    # T = 4/(1 + s/10 MHz)^3: -180 deg at sqrt(3) x 10 MHz, where |T| = 4/8, so GM = 6.02 dB;
    # |T| = 1 at 1.2328 x 10 MHz, where the phase is -152.9 deg
    result = loops.margins(FREQUENCY, poles(4, 10e6, 10e6, 10e6))
    assert result["phase_reached"]
    assert result["phase_hz"] == pytest.approx(17.32e6, rel=0.01)
    assert result["gain_margin_db"] == pytest.approx(6.02, abs=0.1)
    assert result["phase_margin_deg"] == pytest.approx(27.1, abs=0.3)


def test_unstable_loop_has_negative_margins():
    # gain 10 against the 8 that reaches -1: GM = -1.94 dB
    result = loops.margins(FREQUENCY, poles(10, 10e6, 10e6, 10e6))
    assert result["gain_margin_db"] == pytest.approx(-1.94, abs=0.1)
    assert result["phase_margin_deg"] < 0


def test_positive_feedback_is_caught():
    result = loops.margins(FREQUENCY, poles(-100, 1e6, 100e6))
    assert result["phase_margin_deg"] < 0
    assert result["gain_margin_db"] == pytest.approx(-40, abs=0.1)


@pytest.mark.parametrize("lead", [1e-4, -1e-4])
def test_weak_positive_feedback_has_its_gain_margin_at_dc(lead):
    # T = -0.001 with a hair of phase either side of -180 deg: GM = 60 dB, PM = 180 deg
    gain = poles(-1e-3, 1e9) * np.exp(1j * lead)
    result = loops.margins(FREQUENCY, gain)
    assert result["phase_reached"]
    assert result["gain_margin_db"] == pytest.approx(60, abs=0.1)
    assert result["phase_margin_deg"] == 180


def test_loop_below_unity_everywhere():
    result = loops.margins(FREQUENCY, poles(0.5, 10e6, 10e6, 10e6))
    assert result["unity_hz"] == 0
    assert result["phase_margin_deg"] == 180
    assert result["gain_margin_db"] == pytest.approx(24.08, abs=0.1)


def shaped(dip_first):
    # the phase crosses -180 deg twice, with |T| = 0.5 at one crossing and 0.1 at the other
    x = np.linspace(0, 1, FREQUENCY.size)
    phase = -120 - 80 * np.sin(np.pi * x)
    level = np.where(x < 0.5, 0.5, 0.1) if dip_first else np.where(x < 0.5, 0.1, 0.5)
    level = level * (1 - 0.9 * (x > 0.95))
    return level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dip_first", [True, False])
def test_least_gain_margin_in_both_orders(dip_first):
    assert loops.margins(FREQUENCY, shaped(dip_first))["gain_margin_db"] == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("order", [(40, 70), (70, 40)])
def test_least_phase_margin_in_both_orders(order):
    # |T| crosses 1 at 10 kHz, 1 MHz and 100 MHz, with margins of order[0], 120 and order[1] deg
    decade = np.log10(FREQUENCY)
    level = np.interp(decade, [3, 4, 5, 6, 7, 8, 11], [20, 0, -20, 0, 20, 0, -60])
    phase = np.interp(decade, [3, 3.5, 4.5, 5.5, 6.5, 7.5, 8.5, 11],
                      [0, order[0] - 180, order[0] - 180, -60, -60, order[1] - 180, order[1] - 180, -170])
    result = loops.margins(FREQUENCY, 10 ** (level / 20) * np.exp(1j * np.radians(phase)))
    assert result["phase_margin_deg"] == pytest.approx(40, abs=0.5)


def test_phase_that_turns_back_is_read_at_the_top():
    # the lag peaks at 94 deg with |T| = 0.6 and falls back, as in a follower: no crossing, so the
    # margin is the 200 GHz attenuation and not the 4.4 dB where the lag peaks
    decade = np.log10(FREQUENCY)
    level = np.interp(decade, [3, 10, 11], [20, -4.4, -24])
    phase = np.interp(decade, [3, 10, 11], [0, -94, -80])
    result = loops.margins(FREQUENCY, 10 ** (level / 20) * np.exp(1j * np.radians(phase)))
    assert not result["phase_reached"]
    assert result["gain_margin_db"] == pytest.approx(24, abs=0.1)


# DOUBLE INJECTION
def injections(transconductance, z_return, z_forward):
    """The probe's readings for a loop of a transconductance that sinks from the returning side,
    controlled by the forward side, each side with its own impedance to ground."""
    g_return, g_forward = 1 / z_return, 1 / z_forward
    v_forward = -g_return / (g_return + transconductance + g_forward)
    closed = 1 / (g_return + g_forward + transconductance)
    i_probe = -closed * (g_return + transconductance)
    return v_forward + 1, v_forward, i_probe


def test_double_injection_known_answer():
    s = 2j * np.pi * FREQUENCY
    z_return = 10e3 / (1 + s * 10e3 * 1e-12)
    z_forward = 1 / (s * 2e-12) + 500
    expected = 1e-3 * z_return * z_forward / (z_return + z_forward)
    assert np.allclose(loops.loop_gain(*injections(1e-3, z_return, z_forward)), expected, rtol=1e-9)


def test_double_injection_of_two_impedances_is_zero():
    s = 2j * np.pi * FREQUENCY
    readings = injections(0.0, 1e3 / (1 + s * 1e-9), 50 + s * 1e-9)
    assert np.allclose(loops.loop_gain(*readings), 0, atol=1e-9)


def test_minor_loop_gain_is_load_over_source():
    s = 2j * np.pi * FREQUENCY
    z_source, z_load = 26 + s * 1e-9, 1 / (s * 1e-12)
    v_return, v_forward, _ = injections(0.0, z_load, z_source)
    assert np.allclose(loops.minor_loop_gain(v_return, v_forward), z_load / z_source)


def test_probe_sign_in_ngspice(tmp_path):
    # 1 mS into 10k || 1p, sensed across 2p + 500 Ohm: T = gm (Z_return || Z_forward) at every frequency
    assert shutil.which("ngspice"), "ngspice is not on the path"
    lines = ["probe sign", "G1 r 0 f 0 1m", "R1 r 0 10k", "C1 r 0 1p", "R2 f x 500", "C2 x 0 2p"]
    lines += loops.probe("t", "r", "f")
    lines += [".control", "op", "alter @vloop_t[acmag] = 1", "ac dec 10 1k 10g",
              "wrdata v.txt v(f) i(vloop_t)", "alter @vloop_t[acmag] = 0", "alter @iloop_t[acmag] = 1",
              "ac dec 10 1k 10g", "wrdata i.txt v(f) i(vloop_t)", ".endc", ".end"]
    (tmp_path / "probe.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, (v_forward, _) = loops.read_columns(tmp_path / "v.txt", 2)
    _, (_, i_probe) = loops.read_columns(tmp_path / "i.txt", 2)
    s = 2j * np.pi * frequency
    z_return, z_forward = 10e3 / (1 + s * 10e3 * 1e-12), 500 + 1 / (s * 2e-12)
    expected = 1e-3 * z_return * z_forward / (z_return + z_forward)
    assert np.allclose(loops.loop_gain(v_forward + 1, v_forward, i_probe), expected, rtol=1e-4)


# OVERSHOOT
def second_order(damping, sign=1.0):
    time = np.linspace(0, 60e-9, 6001)
    start = 5e-9
    t = np.clip(time - start, 0, None) * 2 * np.pi * 100e6
    root = np.sqrt(1 - damping**2)
    response = 1 - np.exp(-damping * t) * (np.cos(root * t) + damping / root * np.sin(root * t))
    return time, 0.9 + sign * 2e-3 * response, start


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_known_answer(sign):
    # damping 0.5: exp(-pi 0.5/sqrt(0.75)) = 16.3 %
    assert loops.overshoot(*second_order(0.5, sign)) == pytest.approx(16.3, abs=0.3)


def test_overshoot_of_first_order_step_is_zero():
    time = np.linspace(0, 100e-9, 2001)
    voltage = 1.2 + 2e-3 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 3e-9))
    assert loops.overshoot(time, voltage, 5e-9) == pytest.approx(0, abs=0.01)


def test_unsettled_step_fails():
    time, voltage, start = second_order(0.01)
    with pytest.raises(loops.LoopError):
        loops.overshoot(time, voltage, start)


def test_moving_node_before_step_fails():
    time, voltage, start = second_order(0.5)
    with pytest.raises(loops.LoopError):
        loops.overshoot(time, voltage + 1e-3 * (time < start) * time / start, start)


# BAD INPUT
def test_missing_output_fails(tmp_path):
    with pytest.raises(loops.LoopError):
        loops.read_columns(tmp_path / "absent.txt", 2)
    with pytest.raises(loops.LoopError):
        loops.read_transient(tmp_path / "absent.txt")


def test_garbled_output_fails():
    with pytest.raises(loops.LoopError):
        loops.read_columns(CASES / "loops_garbled.txt", 2)


def test_short_output_fails():
    with pytest.raises(loops.LoopError):
        loops.read_columns(CASES / "loops_short.txt", 2)


def test_good_output_reads():
    frequency, (voltage, current) = loops.read_columns(CASES / "loops_good.txt", 2)
    assert frequency[0] == 1e3 and frequency.size == 12
    assert voltage[0] == pytest.approx(-0.99 - 0.001j)


def test_nan_loop_gain_fails():
    gain = poles(100, 1e6, 100e6)
    gain[40] = np.nan
    with pytest.raises(loops.LoopError):
        loops.margins(FREQUENCY, gain)


def test_sweep_that_ends_above_unity_fails():
    with pytest.raises(loops.LoopError):
        loops.margins(FREQUENCY[:60], poles(1e4, 1e6)[:60])


# PROBE INSERTION
CELL = """* a cell
.subckt toy a b gnd
XM1 d d gnd gnd sg13_lv_nmos w=1u l=1u
XM2 b d gnd gnd sg13_lv_nmos w=1u l=1u
XR1 a d gnd rppd w=1u l=1u
XQ1 a d e gnd npn13G2 Nx=1
.ends
"""


def test_probe_moves_gates_only():
    text, moved = loops.instrument(CELL, loops.Loop("toy", "toy", "x1", "d", "gate"))
    assert moved == ["XM1", "XM2"]
    assert "XM1 d loop_toy gnd gnd" in text and "XR1 a d gnd rppd" in text and "XQ1 a d e gnd" in text
    assert "vloop_toy d loop_toy dc 0 ac 0" in text and text.index("iloop_toy") < text.index(".ends")


def test_probe_on_absent_net_fails():
    with pytest.raises(loops.LoopError):
        loops.instrument(CELL, loops.Loop("toy", "toy", "x1", "nothing", "gate"))
    with pytest.raises(loops.LoopError):
        loops.instrument(CELL, loops.Loop("toy", "other", "x1", "d", "gate"))


# COMMAND
def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loops.main([]) == 1


def test_unknown_loop_fails():
    assert loops.main(["nothing"]) == 2
