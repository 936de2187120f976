import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import optimize

from . import measure

BOLTZMANN = 1.380649e-23
BITS = 5
FULL_SCALE = 2**BITS - 1
BINARY = 2.0 ** np.arange(BITS)


class ModelError(Exception):
    pass


def leeson_dbc_hz(offset_hz, carrier_hz, loaded_q, noise_factor, signal_power_w, temp_c=27.0, flicker_corner_hz=0.0):
    """Leeson's single-sideband phase noise L(fm) in dBc/Hz."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    kelvin = temp_c + 273.15
    floor = 2 * noise_factor * BOLTZMANN * kelvin / signal_power_w
    resonator = 1 + (carrier_hz / (2 * loaded_q * offset_hz)) ** 2
    flicker = 1 + flicker_corner_hz / offset_hz
    return 10 * np.log10(floor * resonator * flicker)


# Phasors follow the project's sign: a lag of phi degrees behind VCO I is exp(-j phi), so Q is -j.
def phasor(amplitude, lag_deg):
    return np.asarray(amplitude) * np.exp(-1j * np.radians(lag_deg))


def lag_deg(z):
    return -np.degrees(np.angle(z))


@dataclass
class Parameters:
    """Gain against code of both paths, read from block runs at one corner.

    The path gains are the output phasors (V per LSB) on a bench quadrature source, the Q gain
    with that source's 90 deg in it. Bit weights are in LSB with their sum held at 31."""
    i_gain: complex = 0.012 + 0j
    q_gain: complex = -0.012j
    i_weights: list = field(default_factory=lambda: list(BINARY))
    q_weights: list = field(default_factory=lambda: list(BINARY))
    i_negative: complex = 1 + 0j                # negative sign's gain over the positive's
    q_negative: complex = 1 + 0j
    feedthrough: complex = 0j                   # output phasor at code 0 on both paths
    compression: complex = 0j                   # Y = Z / (1 + compression |Z|^2)
    quadrature_error_deg: float = 0.0           # VCO Q lag beyond 90 deg
    corner: str = ""
    run: str = ""

    def to_json(self):
        def plain(value):
            if isinstance(value, complex):
                return {"re": value.real, "im": value.imag}
            if isinstance(value, (list, np.ndarray)):
                return [float(item) for item in value]
            return value
        return json.dumps({key: plain(value) for key, value in asdict(self).items()}, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"model parameters are not JSON: {error}") from None
        names = set(cls.__dataclass_fields__)
        if not isinstance(data, dict):
            raise ModelError("model parameters are not a JSON object")
        if set(data) != names:
            raise ModelError(f"model parameters: missing {sorted(names - set(data))}, unknown {sorted(set(data) - names)}")
        values = {}
        for key, value in data.items():
            try:
                if isinstance(value, dict):
                    if set(value) != {"re", "im"}:
                        raise ValueError("not a complex number")
                    value = complex(float(value["re"]), float(value["im"]))
                elif isinstance(value, list):
                    value = [float(item) for item in value]
                    if len(value) != BITS:
                        raise ValueError(f"needs {BITS} weights")
                elif key in ("corner", "run"):
                    value = str(value)
                else:
                    value = float(value)
            except (TypeError, ValueError) as error:
                raise ModelError(f"model parameter {key}: {error}") from None
            values[key] = value
        parameters = cls(**values)
        numbers = [abs(parameters.i_gain), abs(parameters.q_gain), *parameters.i_weights, *parameters.q_weights]
        if not all(math.isfinite(number) for number in numbers) or min(abs(parameters.i_gain), abs(parameters.q_gain)) == 0:
            raise ModelError("model parameters hold a zero gain or a non-finite number")
        return parameters


# DAC
def bits(magnitude):
    """Bit k of each magnitude, as an array (..., 5)."""
    magnitude = np.asarray(magnitude, dtype=int)
    if np.any((magnitude < 0) | (magnitude > FULL_SCALE)):
        raise ModelError(f"a DAC magnitude lies outside 0..{FULL_SCALE}")
    return (magnitude[..., None] >> np.arange(BITS)) & 1


def dac_level(sign, magnitude, weights, negative, half_a=None, half_b=None, offset=0.0):
    """Differential DAC output in LSB at the path's gain.

    Each bit has two halves, A and B, of 2^k half units each. A set bit steers both halves to the
    sign's emitter node, and a clear bit sends A to e1 and B to e2, where a mismatch between the
    halves is left over. half_a and half_b are the halves' currents over their nominal value."""
    on = bits(magnitude)
    sign = np.asarray(sign, dtype=int)[..., None]
    weights = np.asarray(weights, float)
    half_a = np.ones(BITS) if half_a is None else np.asarray(half_a, float)
    half_b = np.ones(BITS) if half_b is None else np.asarray(half_b, float)
    steered = weights * (half_a + half_b) / 2
    left_over = weights * (half_a - half_b) / 2
    level = np.where(on == 1, np.where(sign == 0, steered, -negative * steered), left_over)
    return level.sum(axis=-1) + offset


# VECTOR SUM
# The model is no better than the block runs it is fitted to. The VCO's tank is a lumped
# inductor of Q = 10, because the kit has no inductor model, so the swing and quadrature error
# carry that assumption. Of the blocks only vga_core is drawn and extracted; the DACs, the bias
# and the buffer are schematics with estimated wire loads.
def output(parameters, codes, mismatch=None):
    """Output phasor (V, lag convention) for codes of rows (i_s, i_m, q_s, q_m).

    The Q path turns by the VCO's quadrature error, because the path gains were read on a bench
    source in exact quadrature. The quads are taken as limiting, so the VCO's amplitude
    imbalance does not reach the path gains. mismatch, if given, holds the DAC draws of both paths."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 2 or codes.shape[1] != 4:
        raise ModelError("codes need rows of (i_s, i_m, q_s, q_m)")
    i_draw, q_draw = mismatch if mismatch is not None else ({}, {})
    i_draw, q_draw = dict(i_draw), dict(q_draw)
    i_scale, q_scale = i_draw.pop("scale", 1.0), q_draw.pop("scale", 1.0)
    i_level = i_scale * dac_level(codes[:, 0], codes[:, 1], parameters.i_weights, parameters.i_negative, **i_draw)
    q_level = q_scale * dac_level(codes[:, 2], codes[:, 3], parameters.q_weights, parameters.q_negative, **q_draw)
    quadrature = np.exp(-1j * np.radians(parameters.quadrature_error_deg))
    summed = parameters.i_gain * i_level + parameters.q_gain * quadrature * q_level + parameters.feedthrough
    return summed / (1 + parameters.compression * np.abs(summed) ** 2)


def predict(parameters, table, mismatch=None):
    """Each state's lag behind VCO I (deg) and amplitude (V), and the project's figures."""
    table = np.asarray(table, dtype=int)
    if table.shape != (measure.STATES, 4):
        raise ModelError(f"a code table needs {measure.STATES} rows of (i_s, i_m, q_s, q_m)")
    z = output(parameters, table, mismatch)
    lags, amplitudes = lag_deg(z), np.abs(z)
    figures, error = measure.phase_figures(lags, amplitudes)
    return lags, amplitudes, figures


def rounded_cosine_table(full_scale=FULL_SCALE):
    """Weights round(31 cos 22.5k) and round(31 sin 22.5k) in sign and magnitude."""
    rows = []
    for k in range(measure.STATES):
        angle = math.radians(measure.STEP_DEG * k)
        i_weight, q_weight = round(full_scale * math.cos(angle)), round(full_scale * math.sin(angle))
        rows.append((int(i_weight < 0), abs(i_weight), int(q_weight < 0), abs(q_weight)))
    return np.array(rows)


# FIT OF GAIN AGAINST CODE
def fit_gain(codes, responses, quadrature_error_deg=0.0):
    """Parameters from single-path codes on a bench quadrature source.

    codes: rows (i_s, i_m, q_s, q_m) with one path at magnitude 0 (code 0 on both is the
    feedthrough). responses: complex output phasors. Each path needs its single bits, full scale
    of both signs, and code 0 must be there."""
    codes = np.asarray(codes, dtype=int)
    responses = np.asarray(responses, dtype=complex)
    if codes.ndim != 2 or codes.shape[1] != 4 or len(codes) != len(responses):
        raise ModelError("the sweep's codes and responses differ in count")
    if not np.all(np.isfinite(responses)):
        raise ModelError("the sweep holds a non-finite response")
    if np.any((codes[:, 1] > 0) & (codes[:, 3] > 0)):
        raise ModelError("the gain fit takes single-path codes only")
    needed = [(0, 0, 0, 0)]
    for path in (0, 2):
        for magnitude in list(BINARY.astype(int)) + [FULL_SCALE]:
            row = [0, 0, 0, 0]
            row[path + 1] = magnitude
            needed.append(tuple(row))
        row = [0, 0, 0, 0]
        row[path], row[path + 1] = 1, FULL_SCALE
        needed.append(tuple(row))
    present = {tuple(row) for row in codes}
    if any(row not in present for row in needed):
        raise ModelError(f"the sweep lacks codes {sorted(set(needed) - present)}")

    def unpack(x):
        return Parameters(
            i_gain=complex(x[0], x[1]), q_gain=complex(x[2], x[3]),
            i_weights=list(np.append(x[4:8], FULL_SCALE - x[4:8].sum())),
            q_weights=list(np.append(x[8:12], FULL_SCALE - x[8:12].sum())),
            i_negative=complex(x[12], x[13]), q_negative=complex(x[14], x[15]),
            feedthrough=complex(x[16], x[17]), compression=complex(x[18], x[19]),
            quadrature_error_deg=0.0)

    def residual(x):
        difference = output(unpack(x), codes) - responses
        return np.concatenate([difference.real, difference.imag]) / scale

    index = {tuple(row): n for n, row in enumerate(codes)}
    i_full = responses[index[(0, FULL_SCALE, 0, 0)]]
    q_full = responses[index[(0, 0, 0, FULL_SCALE)]]
    scale = max(abs(i_full), abs(q_full))
    start = np.concatenate([[i_full.real / FULL_SCALE, i_full.imag / FULL_SCALE, q_full.real / FULL_SCALE, q_full.imag / FULL_SCALE],
                            BINARY[:4], BINARY[:4], [1, 0, 1, 0], [0, 0], [0, 0]])
    solution = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not solution.success:
        raise ModelError(f"the gain fit did not converge: {solution.message}")
    parameters = unpack(solution.x)
    parameters.quadrature_error_deg = float(quadrature_error_deg)
    misfit = float(np.sqrt(np.mean(np.square(solution.fun))))
    return parameters, misfit


def msb_ratio(weights):
    """The MSB's weight over the next bit's, 2 for a binary DAC."""
    return float(weights[-1] / weights[-2])


# DAC MISMATCH
@dataclass
class Spread:
    unit: float          # one half unit's current, relative sigma
    scale: float         # a whole DAC's current, relative sigma (reference mirror)
    offset: float        # keep-alive pair's differential, sigma in LSB


def unit_spread(copies):
    """Spread of a DAC from the DC currents of copies.

    copies: for each copy a dict code -> (e1, e2) in A, with codes 0, +-2^k. Half B of bit k is what
    +2^k moves from e2 to e1, half A what -2^k moves from e1 to e2."""
    if len(copies) < 3:
        raise ModelError("the unit spread needs at least three DAC copies")
    relative, scales, offsets = [], [], []
    for currents in copies:
        try:
            zero_e1, zero_e2 = currents[0]
            halves_a = np.array([zero_e1 - currents[-int(b)][0] for b in BINARY])
            halves_b = np.array([currents[int(b)][0] - zero_e1 for b in BINARY])
        except KeyError as error:
            raise ModelError(f"a DAC copy lacks code {error}") from None
        half_unit = (halves_a.sum() + halves_b.sum()) / (2 * FULL_SCALE)
        if not half_unit > 0:
            raise ModelError("a DAC copy steers no current")
        relative.append(np.concatenate([halves_a, halves_b]) / (half_unit * np.concatenate([BINARY, BINARY])))
        scales.append(half_unit)
        offsets.append(((zero_e1 - zero_e2) - (halves_a - halves_b).sum()) / (2 * half_unit))
    relative = np.array(relative)
    counts = np.concatenate([BINARY, BINARY])
    # a group of n half units spreads as unit / sqrt(n); the copy's own mean is taken out
    unit = math.sqrt(np.sum(counts * (relative - 1) ** 2) / (relative.size - len(copies)))
    scales = np.array(scales) / np.mean(scales)
    scale = math.sqrt(max(np.var(scales, ddof=1) - unit**2 / (2 * FULL_SCALE), 0.0))
    return Spread(unit=unit, scale=scale, offset=float(np.std(offsets, ddof=1)))


def draw_dac(spread, generator):
    return {
        "half_a": 1 + spread.unit * generator.standard_normal(BITS) / np.sqrt(BINARY),
        "half_b": 1 + spread.unit * generator.standard_normal(BITS) / np.sqrt(BINARY),
        "offset": spread.offset * generator.standard_normal(),
        "scale": 1 + spread.scale * generator.standard_normal(),
    }


def monte_carlo(parameters, table, spread, parts=2000, seed=1):
    """Phase and amplitude RMS errors of parts whose two DACs are drawn from the spread."""
    generator = np.random.default_rng(seed)
    phase, amplitude = np.empty(parts), np.empty(parts)
    for part in range(parts):
        i_draw, q_draw = draw_dac(spread, generator), draw_dac(spread, generator)
        _, _, figures = predict(parameters, table, (i_draw, q_draw))
        phase[part], amplitude[part] = figures["phase_rms_deg"], figures["amplitude_rms_db"]
    return phase, amplitude
