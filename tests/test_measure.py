import math
from pathlib import Path

import numpy as np
import pytest

from pipit import measure, netlist, raw

CASES = Path(__file__).parent / "cases"
HERTZ = 5.8e9
DWELL = 3e-9
SETTLE = 1e-9
I_WEIGHTS = [round(31 * math.cos(math.radians(22.5 * k))) for k in range(16)]
Q_WEIGHTS = [round(31 * math.sin(math.radians(22.5 * k))) for k in range(16)]


def carriers(step=1e-12, stop=16 * DWELL):
    time = np.arange(0.0, stop, step)
    omega = 2 * math.pi * HERTZ
    return time, np.cos(omega * time), np.cos(omega * time - math.pi / 2)  # Q lags I


def modulate(time, first, second, i_scale=1.0, q_scale=1.0, full=0.4, q_sign=1):
    out = np.zeros_like(time)
    for k in range(16):
        chosen = (time >= k * DWELL) & (time < (k + 1) * DWELL)
        out[chosen] = full / 31 * (i_scale * I_WEIGHTS[k] * first[chosen] + q_sign * q_scale * Q_WEIGHTS[k] * second[chosen])
    return out


def figures(out, vco_i, time):
    lags, amplitudes = [], []
    for start, stop in measure.state_windows(0.0, DWELL, SETTLE):
        amplitude, phase = measure.lag(time, out, vco_i, HERTZ, start, stop)
        lags.append(phase)
        amplitudes.append(amplitude)
    return measure.phase_figures(lags, amplitudes)[0]


def test_fit_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    signal = 0.37 * np.cos(2 * math.pi * HERTZ * time - math.radians(33.0)) + 1.7
    amplitude, phase = measure.fit(time, signal, HERTZ, 0.2e-9, 1.9e-9)
    assert amplitude == pytest.approx(0.37, rel=1e-3)
    assert phase == pytest.approx(33.0, abs=0.05)


def test_frequency_known_answer():
    time, vco_i, _ = carriers()
    assert measure.frequency(time, vco_i, 1e-9, 40e-9) == pytest.approx(HERTZ, rel=1e-4)


def test_ideal_vector_sum_meets_every_state():
    time, vco_i, vco_q = carriers()
    result = figures(modulate(time, vco_i, vco_q), vco_i, time)
    assert result["states_ok"] == 16
    assert result["phase_rms_deg"] < 0.2
    assert result["amplitude_rms_db"] < 0.1


def test_swapped_i_and_q_is_caught():
    time, vco_i, vco_q = carriers()
    result = figures(modulate(time, vco_q, vco_i), vco_i, time)
    assert result["phase_rms_deg"] > 45
    assert result["states_ok"] < 16


def test_inverted_sign_is_caught():
    time, vco_i, vco_q = carriers()
    result = figures(modulate(time, vco_i, vco_q, q_sign=-1), vco_i, time)
    assert result["phase_max_deg"] > 40
    assert result["states_ok"] < 16


def test_halved_amplitude_is_caught():
    time, vco_i, vco_q = carriers()
    full = figures(modulate(time, vco_i, vco_q), vco_i, time)
    half = figures(modulate(time, vco_i, vco_q, full=0.2), vco_i, time)
    assert half["lo_min_v"] == pytest.approx(full["lo_min_v"] / 2, rel=1e-3)
    assert half["states_ok"] == 0


@pytest.mark.parametrize("i_scale, q_scale", [(1.25, 1.0), (1.0, 1.25)])
def test_unequal_amplitudes_in_both_orders(i_scale, q_scale):
    time, vco_i, vco_q = carriers()
    result = figures(modulate(time, vco_i, vco_q, i_scale, q_scale), vco_i, time)
    # a 1.94 dB I/Q imbalance gives about 6.4 deg peak and 0.97 dB peak-to-peak
    assert 4.0 < result["phase_rms_deg"] < 5.5
    assert 0.5 < result["amplitude_rms_db"] < 1.0


def test_missing_waveform_fails(tmp_path):
    time, vco_i, _ = carriers(step=5e-12, stop=2e-9)
    path = tmp_path / "top.raw"
    write_ascii_raw(path, {"time": time, "v(ip)": vco_i, "v(in)": -vco_i})
    vectors = raw.read(path)
    with pytest.raises(measure.MeasureError):
        measure._node(vectors, "lop")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "top.raw"
    path.write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_empty_window_fails():
    time, vco_i, _ = carriers(stop=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.fit(time, vco_i, HERTZ, 3e-9, 4e-9)


def test_selftest_sign_lagging_set_matches():
    lags = 22.5 * np.arange(16)
    v_i, v_q = np.cos(np.radians(lags)), np.sin(np.radians(lags))
    assert measure.selftest_error(v_i, v_q, lags) == pytest.approx(0.0, abs=1e-9)


def test_selftest_sign_leading_set_fails_by_45_at_first_state():
    lags = 22.5 * np.arange(16)
    v_i, v_q = np.cos(np.radians(lags)), -np.sin(np.radians(lags))
    theta = measure.detector_lag(v_i, v_q)
    assert float(measure.wrap((theta[1] - theta[0]) - 22.5)) == pytest.approx(-45.0)
    assert measure.selftest_error(v_i, v_q, lags) == pytest.approx(180.0)


def test_device_walk_flattens_hierarchy():
    found = {name: (kind, nodes) for name, kind, nodes in netlist.devices(CASES / "hierarchy.sp")}
    assert found["x1.xpair.xq1"] == ("npn13g2", ["lop", "x1.xpair.in1", "x1.t", "0"])
    assert found["x1.xpair.xq2"][1][0] == "lon"
    assert found["x1.xpair.xm1"] == ("sg13_lv_nmos", ["x1.t", "x1.xpair.in1", "0", "0"])
    assert len(found) == 3


@pytest.mark.parametrize("first, second", [(1.2, 1.6), (1.6, 1.2)])
def test_stress_picks_the_worst_device_in_both_orders(tmp_path, first, second):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "lop": first + 0 * time, "lon": second + 0 * time, "x1.t": 0 * time,
               "x1.xpair.in1": 0.9 + 0 * time, "vdd": 2.5 + 0 * time}
    result = measure.stress(vectors, CASES / "hierarchy.sp")
    worst = max(first, second)
    assert result["vce_max_v"][0] == pytest.approx(worst)
    assert result["vce_max_v"][1] == ("x1.xpair.xq1" if first > second else "x1.xpair.xq2")
    assert result["lvmos_max_v"][0] == pytest.approx(0.9)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.devices(tmp_path / "run.sp")


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t" + "\n\t".join(f"{vectors[name][point]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def write_binary_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {count if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def one_line_raw_error(path):
    with pytest.raises(raw.RawError) as caught:
        raw.read(path)
    message = str(caught.value)
    assert "\n" not in message and str(path) in message
    return message


def test_binary_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    path = tmp_path / "b.raw"
    write_binary_raw(path, {"time": time, "v(a)": -3 * time})
    assert np.allclose(raw.read(path)["v(a)"], -3 * time)


def test_truncated_binary_raw_names_the_points(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    path = tmp_path / "top.raw"
    write_binary_raw(path, {"time": time, "v(a)": time}, points=9)
    assert "7 of 9 points" in one_line_raw_error(path)


def test_truncated_ascii_raw_names_the_points(tmp_path):
    time = np.linspace(0, 1e-9, 6)
    path = tmp_path / "top.raw"
    write_ascii_raw(path, {"time": time, "v(a)": time})
    path.write_text(path.read_text().rsplit("\n", 8)[0] + "\n")
    assert "of 6 points" in one_line_raw_error(path)


def test_raw_without_point_count_names_the_line(tmp_path):
    path = tmp_path / "top.raw"
    path.write_text("Title: test\nFlags: real\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n")
    assert "no. points" in one_line_raw_error(path)


def test_missing_raw_names_the_file(tmp_path):
    assert "cannot read" in one_line_raw_error(tmp_path / "selftest.raw")


def test_ramp_figures_stop_on_a_cut_raw_file(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    write_binary_raw(tmp_path / "ramp.raw", {"time": time}, points=20)
    with pytest.raises(raw.RawError, match="7 of 20 points"):
        measure.ramp(tmp_path)


def test_ascii_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "a.raw"
    write_ascii_raw(path, {"time": time, "v(a)": 2 * time})
    vectors = raw.read(path)
    assert np.allclose(vectors["v(a)"], 2 * time)


def test_repeat_check_passes_a_settled_state():
    lags = [10.0] + [0.0] * 15 + [10.1]
    amplitudes = [0.35] * 16 + [0.35 * 10 ** (0.05 / 20)]
    drift_deg, drift_db = measure.repeat_drift(lags, amplitudes)
    assert drift_deg == pytest.approx(0.1)
    assert drift_db == pytest.approx(0.05)
    measure.repeat_check({"repeat_deg": drift_deg, "repeat_db": drift_db})


@pytest.mark.parametrize("last_lag, last_db", [(10.3, 0.0), (9.7, 0.0), (10.0, 0.15), (10.0, -0.15)])
def test_repeat_check_fails_a_drifting_state(last_lag, last_db):
    lags = [10.0] + [0.0] * 15 + [last_lag]
    amplitudes = [0.35] * 16 + [0.35 * 10 ** (last_db / 20)]
    drift_deg, drift_db = measure.repeat_drift(lags, amplitudes)
    with pytest.raises(measure.MeasureError):
        measure.repeat_check({"repeat_deg": drift_deg, "repeat_db": drift_db})


def test_repeat_drift_needs_the_second_reading():
    with pytest.raises(measure.MeasureError):
        measure.repeat_drift([0.0] * 16, [0.35] * 16)


# ZERO CROSSINGS AND HD3
def square_carriers(harmonic, step=1e-12, stop=16 * DWELL):
    """VCO I and Q with a third harmonic of relative level harmonic, Q the same wave a quarter period later."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * HERTZ * time
    harmonic = np.broadcast_to(harmonic, time.shape)
    return time, np.cos(phase) + harmonic * np.cos(3 * phase), \
        np.cos(phase - math.pi / 2) + harmonic * np.cos(3 * (phase - math.pi / 2))


def crossing_shift(harmonic, offset):
    """Mean delay in radians of the two zero crossings of cos(x) + harmonic cos(3x + offset), by Newton steps."""
    shifts = []
    for start in (-math.pi / 2, math.pi / 2):
        x = start
        for _ in range(50):
            x -= (math.cos(x) + harmonic * math.cos(3 * x + offset)) / (-math.sin(x) - 3 * harmonic * math.sin(3 * x + offset))
        shifts.append(x - start)
    return sum(shifts) / 2


def state_lags(out, vco_i, time):
    # the synthetic states switch within one sample, which would add a crossing at each window's end
    windows = [(start, stop - 2e-12) for start, stop in measure.state_windows(0.0, DWELL, SETTLE)]
    fitted = [measure.lag(time, out, vco_i, HERTZ, start, stop)[1] for start, stop in windows]
    crossed = [measure.crossing_lag(time, out, vco_i, HERTZ, start, stop) for start, stop in windows]
    hd3 = [measure.hd3_dbc(time, out, HERTZ, start, stop) for start, stop in windows]
    return np.array(fitted), np.array(crossed), np.array(hd3)


def test_third_harmonic_shifts_the_crossings_by_the_known_amount():
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.cos(2 * math.pi * HERTZ * time)
    x = 2 * math.pi * HERTZ * time - math.radians(30.0)
    for offset_deg in (0, 40, 90, 200, 300):
        offset = math.radians(offset_deg)
        signal = 0.4 * (np.cos(x) + 0.1 * np.cos(3 * x + offset)) + 1.7
        expected = 30.0 + math.degrees(crossing_shift(0.1, offset))
        assert measure.crossing_lag(time, signal, reference, HERTZ, 1e-9, 3e-9) == pytest.approx(expected, abs=0.05)
        assert measure.hd3_dbc(time, signal, HERTZ, 1e-9, 3e-9) == pytest.approx(-20.0, abs=0.1)


def test_crossing_lag_averages_the_two_edges():
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.cos(2 * math.pi * HERTZ * time)
    x = 2 * math.pi * HERTZ * time - math.radians(30.0)
    for offset_deg in range(0, 360, 45):
        # a second harmonic moves the rising and falling crossings by up to 2.9 deg in opposite directions
        signal = np.cos(x) + 0.05 * np.cos(2 * x + math.radians(offset_deg))
        assert measure.crossing_lag(time, signal, reference, HERTZ, 1e-9, 3e-9) == pytest.approx(30.0, abs=0.2)


@pytest.mark.parametrize("lag_deg", [179.9, -179.9, 180.0])
def test_crossing_lag_near_half_a_cycle(lag_deg):
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.cos(2 * math.pi * HERTZ * time)
    x = 2 * math.pi * HERTZ * time - math.radians(lag_deg)
    signal = np.cos(x) + 0.05 * np.cos(2 * x)
    result = measure.crossing_lag(time, signal, reference, HERTZ, 1e-9, 3e-9)
    assert float(measure.wrap(result - lag_deg)) == pytest.approx(0.0, abs=0.2)


def test_pure_sine_crossings_agree_with_the_fit():
    time, vco_i, vco_q = carriers()
    fitted, crossed, _ = state_lags(modulate(time, vco_i, vco_q), vco_i, time)
    assert np.max(np.abs(measure.wrap(crossed - fitted))) < 0.05
    result, _ = measure.crossing_figures(crossed, [-60.0] * 16)
    assert result["zero_crossing_rms_deg"] < 0.2
    assert result["zero_crossing_rms_deg"] == pytest.approx(measure.phase_figures(fitted, [0.4] * 16)[0]["phase_rms_deg"], abs=0.02)


def vector_sum_expectation(harmonic):
    """Each state's zero-crossing lag: out = cos(x) + h cos(3x + 4 theta) with x = wt - theta."""
    theta = np.arctan2(Q_WEIGHTS, I_WEIGHTS)
    return np.degrees(theta + np.array([crossing_shift(harmonic, 4 * angle) for angle in theta]))


@pytest.mark.parametrize("harmonic", [0.1, 0.05])
def test_vector_sum_of_square_carriers_known_answer(harmonic):
    time, vco_i, vco_q = square_carriers(harmonic)
    fitted, crossed, hd3 = state_lags(modulate(time, vco_i, vco_q), vco_i, time)
    expected = vector_sum_expectation(harmonic)
    assert np.max(np.abs(measure.wrap(crossed - crossed[0] - expected))) < 0.1
    assert np.max(np.abs(measure.wrap(fitted - np.degrees(np.arctan2(Q_WEIGHTS, I_WEIGHTS))))) < 0.3
    assert np.all(np.abs(hd3 - 20 * math.log10(harmonic)) < 0.1)
    result, _ = measure.crossing_figures(crossed, hd3)
    wanted = measure.step_error(expected)
    assert result["zero_crossing_rms_deg"] == pytest.approx(measure.rms(wanted), abs=0.05)
    assert result["zero_crossing_max_deg"] == pytest.approx(np.max(np.abs(wanted)), abs=0.1)
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(harmonic), abs=0.1)


def test_doubled_third_harmonic_is_caught():
    results = {}
    for harmonic in (0.05, 0.1):
        time, vco_i, vco_q = square_carriers(harmonic)
        _, crossed, hd3 = state_lags(modulate(time, vco_i, vco_q), vco_i, time)
        results[harmonic] = measure.crossing_figures(crossed, hd3)[0]
    # h sin(4 theta) over the states, 3.88 deg RMS at h = 0.1 (4.05 deg to first order)
    assert results[0.1]["zero_crossing_rms_deg"] == pytest.approx(3.88, abs=0.05)
    assert 1.9 < results[0.1]["zero_crossing_rms_deg"] / results[0.05]["zero_crossing_rms_deg"] < 2.1
    assert results[0.1]["hd3_dbc"] - results[0.05]["hd3_dbc"] == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("worse, better", [(4, 12), (12, 4)])
def test_worst_state_is_picked_from_waveforms_in_both_orders(worse, better):
    time = np.arange(0.0, 16 * DWELL, 1e-12)
    state = np.floor(time / DWELL).astype(int)
    harmonic = np.where(state == worse, 0.1, np.where(state == better, 0.05, 0.02))
    _, vco_i, vco_q = square_carriers(harmonic)
    _, crossed, hd3 = state_lags(modulate(time, vco_i, vco_q), vco_i, time)
    assert measure.crossing_figures(crossed, hd3)[0]["hd3_dbc"] == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_crossing_figures_pick_the_worst_in_both_orders(first, second):
    lags = 22.5 * np.arange(16)
    lags[3] += first
    lags[11] += second
    hd3 = np.full(16, -45.0)
    hd3[3], hd3[11] = -30 + first, -30 + second
    result, error = measure.crossing_figures(lags, hd3)
    assert result["zero_crossing_max_deg"] == pytest.approx(3.0)
    assert result["zero_crossing_rms_deg"] == pytest.approx(math.sqrt(13 / 16))
    assert result["hd3_dbc"] == pytest.approx(-28.0)
    assert error[3] == pytest.approx(first) and error[11] == pytest.approx(second)


def test_crossings_need_three_cycles_of_each_edge():
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.cos(2 * math.pi * HERTZ * time)
    with pytest.raises(measure.MeasureError):
        measure.crossing_lag(time, wave, wave, HERTZ, 1e-9, 1.4e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_lag(time, 0.3 + 0 * time, wave, HERTZ, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_lag(time, wave, wave, HERTZ, 4e-9, 5e-9)


def test_garbled_waveform_fails_the_crossings_and_hd3():
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.cos(2 * math.pi * HERTZ * time)
    chatter = wave + 0.2 * np.random.default_rng(7).standard_normal(time.shape)
    broken = wave.copy()
    broken[1500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossing_lag(time, chatter, wave, HERTZ, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_lag(time, broken, wave, HERTZ, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, broken, HERTZ, 1e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures([0.0] * 15, [-40.0] * 15)
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures([0.0] * 15 + [np.nan], [-40.0] * 16)


def test_extra_crossing_fails():
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.cos(2 * math.pi * HERTZ * time)
    glitch = wave.copy()
    glitch[np.argmax(np.where(time > 1.5e-9, wave, -2.0))] = -3.0
    with pytest.raises(measure.MeasureError, match="crossings of one edge"):
        measure.crossing_lag(time, glitch, wave, HERTZ, 1e-9, 3e-9)


def test_phase_step_inside_the_window_fails():
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.cos(2 * math.pi * HERTZ * time)
    stepped = np.cos(2 * math.pi * HERTZ * time - np.where(time < 2e-9, 0.0, math.pi / 2))
    with pytest.raises(measure.MeasureError, match="no steady phase"):
        measure.crossing_lag(time, stepped, wave, HERTZ, 1e-9, 3e-9)


def test_top_without_the_lo_port_fails(tmp_path):
    time, vco_i, _ = carriers(step=10e-12, stop=18 * DWELL)
    write_ascii_raw(tmp_path / "top.raw", {"time": time, "v(xpipit.ip)": vco_i, "v(xpipit.in)": -vco_i})
    with pytest.raises(measure.MeasureError, match="lop"):
        measure.top(tmp_path, 0.0, DWELL, SETTLE)


def test_top_reports_the_crossing_figures(tmp_path, capsys):
    time = np.arange(0.0, 17 * DWELL, 2e-12)
    _, vco_i, vco_q = square_carriers(0.1, step=2e-12, stop=17 * DWELL)
    # each state starts 10 ps after its code, as the logic delays it in the circuit
    state = np.floor((time - 10e-12) / DWELL).astype(int).clip(0, 16) % 16
    out = 0.4 / 31 * (np.take(I_WEIGHTS, state) * vco_i + np.take(Q_WEIGHTS, state) * vco_q)
    flat = 0 * time
    write_binary_raw(tmp_path / "top.raw", {
        "time": time, "v(lop)": 1.6 + out / 2, "v(lon)": 1.6 - out / 2, "v(xpipit.ip)": 1.0 + vco_i / 2,
        "v(xpipit.in)": 1.0 - vco_i / 2, "v(vdd)": flat + 2.5, "v(vlogic)": flat + 1.2, "i(vdd)": flat - 0.01,
        "i(vlogic)": flat, "v(x1.t)": flat, "v(x1.xpair.in1)": flat + 0.9})
    (tmp_path / "top.sp").write_text((CASES / "hierarchy.sp").read_text())
    result, states, worst = measure.top(tmp_path, 0.0, DWELL, SETTLE)
    wanted = measure.step_error(vector_sum_expectation(0.1))
    assert result["zero_crossing_rms_deg"] == pytest.approx(measure.rms(wanted), abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert [row[4] for row in states] == pytest.approx(list(wanted), abs=0.1)
    measure.report(result, states, worst)
    assert "zero-crossing error" in capsys.readouterr().out
