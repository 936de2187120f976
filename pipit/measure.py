import math

import numpy as np

from . import netlist, raw

STATES = 16
STEP_DEG = 360.0 / STATES
LO_MIN_V = 0.3
REPEAT_DEG = 0.2
REPEAT_DB = 0.1
DETECTOR_READ_S = 1e-9   # the tester's reading at the end of each state


class MeasureError(Exception):
    pass


def wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def _window(t, y, start, stop):
    chosen = (t >= start) & (t <= stop)
    if chosen.sum() < 8 or t[chosen][-1] - t[chosen][0] < 0.8 * (stop - start):
        raise MeasureError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    return t[chosen], y[chosen]


def frequency(t, y, start, stop):
    """Mean frequency from the rising crossings of y about its mean."""
    t, y = _window(t, y, start, stop)
    y = y - y.mean()
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(rising) < 3:
        raise MeasureError("fewer than three cycles in the window")
    crossings = t[rising] - y[rising] * (t[rising + 1] - t[rising]) / (y[rising + 1] - y[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def fit(t, y, hertz, start, stop):
    """Amplitude and lag (deg) of y = A cos(wt - lag) + offset, least squares on the window.

    The samples are resampled uniformly first, because the simulator's steps crowd at edges."""
    t, y = _window(t, y, start, stop)
    omega = 2 * math.pi * hertz
    uniform = np.linspace(t[0], t[-1], max(64, int(40 * hertz * (t[-1] - t[0]))))
    samples = np.interp(uniform, t, y)
    basis = np.column_stack([np.cos(omega * uniform), np.sin(omega * uniform), np.ones_like(uniform)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(cosine, sine), math.degrees(math.atan2(sine, cosine))


def harmonics(t, y, hertz, start, stop, count=3):
    """Amplitudes of the first count harmonics of y, fitted with its offset on the window like fit."""
    t, y = _window(t, y, start, stop)
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"the waveform is not finite between {start:.4g} and {stop:.4g} s")
    omega = 2 * math.pi * hertz
    uniform = np.linspace(t[0], t[-1], max(64, int(40 * count * hertz * (t[-1] - t[0]))))
    samples = np.interp(uniform, t, y)
    columns = [np.ones_like(uniform)]
    for order in range(1, count + 1):
        columns += [np.cos(order * omega * uniform), np.sin(order * omega * uniform)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return np.hypot(solution[1::2], solution[2::2])


def hd3_dbc(t, y, hertz, start, stop):
    first, _, third = harmonics(t, y, hertz, start, stop)
    if first <= 0:
        raise MeasureError("no fundamental in the window")
    return 20 * math.log10(max(third, 1e-12 * first) / first)


def crossings(t, y, hertz, start, stop):
    """Rising and falling zero crossings of y about its mean over the whole cycles of the window."""
    t, y = _window(t, y, start, stop)
    cycles = math.floor(hertz * (t[-1] - t[0]))
    if cycles < 3:
        raise MeasureError(f"fewer than three cycles between {start:.4g} and {stop:.4g} s")
    whole = np.linspace(t[0], t[0] + cycles / hertz, 40 * cycles, endpoint=False)
    y = y - np.mean(np.interp(whole, t, y))
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    falling = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    expected = hertz * (t[-1] - t[0])
    edges = []
    for index in (rising, falling):
        if len(index) < 3 or abs(len(index) - expected) > 1:
            raise MeasureError(f"{len(index)} crossings of one edge where {expected:.1f} cycles were expected "
                               f"between {start:.4g} and {stop:.4g} s")
        edges.append(t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index]))
    return edges


def circular_mean(degrees):
    """Mean angle in degrees, and the length of the mean unit vector (1 when every angle agrees)."""
    vector = np.mean(np.exp(1j * np.radians(degrees)))
    return float(np.degrees(np.angle(vector))), float(abs(vector))


def crossing_lag(t, signal, reference, hertz, start, stop):
    """Lag of signal behind reference in degrees, from their rising and falling zero crossings.

    Each edge of the signal is timed against the same edge of the reference. Angles are averaged
    as unit vectors, because a plain mean of lags on both sides of 180 deg reads near 0."""
    angles = []
    for edge, reference_edge in zip(crossings(t, signal, hertz, start, stop),
                                    crossings(t, reference, hertz, start, stop)):
        reference_phase, _ = circular_mean(360 * hertz * (reference_edge - start))
        angles.append(360 * hertz * (edge - start) - reference_phase)
    mean, spread = circular_mean(np.concatenate(angles))
    if spread < 0.9:
        raise MeasureError(f"the crossings between {start:.4g} and {stop:.4g} s keep no steady phase")
    return float(wrap(mean))


def lag(t, signal, reference, hertz, start, stop):
    """Amplitude of signal and its lag behind reference, in degrees."""
    amplitude, signal_lag = fit(t, signal, hertz, start, stop)
    _, reference_lag = fit(t, reference, hertz, start, stop)
    return amplitude, float(wrap(signal_lag - reference_lag))


def state_windows(first, dwell, settle, count=STATES):
    return [(first + k * dwell + settle, first + (k + 1) * dwell) for k in range(count)]


def phase_figures(lags, amplitudes):
    """Figures of the 16 states from each state's lag behind VCO I and its amplitude."""
    lags, amplitudes = np.asarray(lags, float), np.asarray(amplitudes, float)
    if len(lags) != STATES or len(amplitudes) != STATES or not np.all(np.isfinite(lags)) or np.any(amplitudes <= 0):
        raise MeasureError("need 16 finite lags and positive amplitudes")
    error = step_error(lags)
    level = 20 * np.log10(amplitudes)
    return {
        "phase_rms_deg": rms(error),
        "phase_max_deg": float(np.max(np.abs(error))),
        "amplitude_rms_db": rms(level - level.mean()),
        "states_ok": int(np.sum((np.abs(error) <= STEP_DEG / 2) & (amplitudes >= LO_MIN_V))),
        "lo_min_v": float(amplitudes.min()),
    }, error


def step_error(lags):
    """Each state's phase error: its lag relative to state 0, less its nominal step."""
    return wrap(np.asarray(lags, float) - lags[0] - STEP_DEG * np.arange(len(lags)))


def crossing_figures(lags, hd3):
    """Figures of the 16 states from each state's zero-crossing lag behind VCO I and its HD3 in dBc."""
    lags, hd3 = np.asarray(lags, float), np.asarray(hd3, float)
    if len(lags) != STATES or len(hd3) != STATES or not np.all(np.isfinite(lags)) or not np.all(np.isfinite(hd3)):
        raise MeasureError("need 16 finite zero-crossing lags and third-harmonic levels")
    error = step_error(lags)
    return {
        "zero_crossing_rms_deg": rms(error),
        "zero_crossing_max_deg": float(np.max(np.abs(error))),
        "hd3_dbc": float(np.max(hd3)),
    }, error


def detector_lag(v_i, v_q):
    """Self-test phase, a lag like every other phase here."""
    return np.degrees(np.arctan2(np.asarray(v_q, float), np.asarray(v_i, float)))


def selftest_error(v_i, v_q, lags):
    theta = detector_lag(v_i, v_q)
    lags = np.asarray(lags, float)
    if theta.shape != lags.shape or len(lags) < 2:
        raise MeasureError("detector and transient phases differ in count")
    return float(np.max(np.abs(wrap((theta - theta[0]) - (lags - lags[0])))))


def _node(vectors, node):
    """A node's waveform; ground reads as zeros."""
    if node == "0":
        return np.zeros_like(vectors["time"])
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise MeasureError(f"node {node} is not in the raw file")


def stress(vectors, deck):
    """Largest npn V_CE and largest lv MOS voltage between any two terminals over the whole run, with the devices that set them."""
    found = netlist.devices(deck)
    npn = [device for device in found if device[1] in netlist.NPN]
    mos = [device for device in found if device[1] in netlist.LV_MOS]
    if not npn:
        raise MeasureError(f"no npn13G2 in {deck}")
    vce = max((float(np.max(_node(vectors, nodes[0]) - _node(vectors, nodes[2]))), name) for name, _, nodes in npn)
    result = {"vce_max_v": vce}
    if mos:
        worst = []
        for name, _, nodes in mos:
            levels = [_node(vectors, node) for node in nodes[:4]]
            spread = np.max(levels, axis=0) - np.min(levels, axis=0)
            worst.append((float(np.max(spread)), name))
        result["lvmos_max_v"] = max(worst)
    return result


def repeat_drift(lags, amplitudes):
    """How far state 0 moved between its reading before state 1 and its second reading after state 15."""
    if len(lags) != STATES + 1:
        raise MeasureError(f"need {STATES + 1} readings, state 0 last again")
    return float(wrap(lags[-1] - lags[0])), 20 * math.log10(amplitudes[-1] / amplitudes[0])


def repeat_check(figures):
    """The two readings of state 0 must agree, so that no state is read before the bias settles."""
    drift_deg, drift_db = figures["repeat_deg"], figures["repeat_db"]
    if abs(drift_deg) > REPEAT_DEG or abs(drift_db) > REPEAT_DB:
        raise MeasureError(f"state 0 moved {drift_deg:+.3f} deg and {drift_db:+.3f} dB between its two readings")


def _ports(vectors):
    return vectors["time"], _node(vectors, "lop") - _node(vectors, "lon"), _node(vectors, "xpipit.ip") - _node(vectors, "xpipit.in")


def _states(vectors, windows):
    """Each state's lag of the LO port behind VCO I, and its amplitude."""
    time, out, vco_i = _ports(vectors)
    hertz = frequency(time, vco_i, windows[0][0], windows[-1][1])
    lags, amplitudes = [], []
    for start, stop in windows:
        amplitude, phase = lag(time, out, vco_i, hertz, start, stop)
        lags.append(phase)
        amplitudes.append(amplitude)
    return hertz, lags, amplitudes


def _edges(vectors, windows, hertz):
    """Each state's lag of the LO port behind VCO I from the zero crossings, and the LO port's HD3."""
    time, out, vco_i = _ports(vectors)
    crossing_lags = [crossing_lag(time, out, vco_i, hertz, start, stop) for start, stop in windows]
    return crossing_lags, [hd3_dbc(time, out, hertz, start, stop) for start, stop in windows]


def _rows(lags, error, amplitudes, crossing_error=None, hd3=None):
    """Each state's lag relative to state 0, its error and its amplitude, and where measured its
    zero-crossing error and HD3, for the log."""
    rows = []
    for k in range(STATES):
        edges = () if crossing_error is None else (crossing_error[k], hd3[k])
        rows.append((k, lags[k] - lags[0], error[k], amplitudes[k], *edges))
    return rows


def top(folder, first, dwell, settle):
    """Figures of the normal-mode bench from its raw file."""
    vectors = raw.read(folder / "top.raw")
    time = vectors["time"]
    windows = state_windows(first, dwell, settle, STATES + 1)
    hertz, lags, amplitudes = _states(vectors, windows)
    drift_deg, drift_db = repeat_drift(lags, amplitudes)
    lags, amplitudes = lags[:STATES], amplitudes[:STATES]
    figures, error = phase_figures(lags, amplitudes)
    crossing_lags, hd3 = _edges(vectors, windows[:STATES], hertz)
    edges, crossing_error = crossing_figures(crossing_lags, hd3)
    figures.update(edges)
    figures.update(repeat_deg=drift_deg, repeat_db=drift_db)
    supply = _node(vectors, "i(vdd)") * _node(vectors, "vdd") + _node(vectors, "i(vlogic)") * _node(vectors, "vlogic")
    power = []
    for start, stop in state_windows(first, dwell, 0.0):
        t, p = _window(time, -supply, start, stop)
        power.append(np.trapezoid(p, t) / (t[-1] - t[0]))
    figures["power_mw"] = 1e3 * max(power)
    figures["f_ghz"] = hertz / 1e9
    worst = stress(vectors, folder / "top.sp")
    figures.update({key: value for key, (value, _) in worst.items()})
    return figures, _rows(lags, error, amplitudes, crossing_error, hd3), worst


def selftest(folder, first, dwell, settle):
    """Figures of the test-mode bench: detector phase against the transient's own phase, state by state."""
    vectors = raw.read(folder / "selftest.raw")
    time = vectors["time"]
    windows = state_windows(first, dwell, settle, STATES + 1)
    hertz, lags, amplitudes = _states(vectors, windows)
    drift_deg, drift_db = repeat_drift(lags, amplitudes)
    detector_i = _node(vectors, "stip") - _node(vectors, "stin")
    detector_q = _node(vectors, "stqp") - _node(vectors, "stqn")
    v_i, v_q = [], []
    for _, stop in windows:
        for level, store in ((detector_i, v_i), (detector_q, v_q)):
            t, v = _window(time, level, stop - DETECTOR_READ_S, stop)
            store.append(np.trapezoid(v, t) / (t[-1] - t[0]))
    lags, amplitudes, v_i, v_q = lags[:STATES], amplitudes[:STATES], v_i[:STATES], v_q[:STATES]
    figures, error = phase_figures(lags, amplitudes)
    figures = {"selftest_error_deg": selftest_error(v_i, v_q, lags), "detector_min_mv": 1e3 * float(np.min(np.hypot(v_i, v_q))),
               "states_ok": figures["states_ok"], "f_ghz": hertz / 1e9, "repeat_deg": drift_deg, "repeat_db": drift_db}
    worst = stress(vectors, folder / "selftest.sp")
    figures.update({key: value for key, (value, _) in worst.items()})
    return figures, _rows(lags, error, amplitudes), worst


def ramp(folder):
    """Largest device voltages of the power-up bench."""
    worst = stress(raw.read(folder / "ramp.raw"), folder / "ramp.sp")
    return {key: value for key, (value, _) in worst.items()}, [], worst


def report(figures, states, worst):
    for k, relative, error, amplitude, *edges in states:
        line = f"state {k:2d}: lag {relative % 360:7.2f} deg, error {error:+6.2f} deg, amplitude {amplitude:.3f} V"
        if edges:
            line += f", zero-crossing error {edges[0]:+6.2f} deg, HD3 {edges[1]:6.1f} dBc"
        print(line)
    for name, (value, device) in worst.items():
        print(f"worst {name.split('_')[0]}: {device} at {value:.3f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
