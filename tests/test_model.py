import json
import math
from pathlib import Path

import numpy as np
import pytest

from pipit import measure, model, model_bench, table

CASES = Path(__file__).parent / "cases"


def sweep_responses(parameters):
    return model.output(parameters, model_bench.SWEEP)


def cosine_errors():
    errors = []
    for k in range(16):
        i_weight = round(31 * math.cos(math.radians(22.5 * k)))
        q_weight = round(31 * math.sin(math.radians(22.5 * k)))
        errors.append(math.degrees(math.atan2(q_weight, i_weight)) - 22.5 * k)
    return measure.wrap(errors)


# IDEAL SOURCE AND DAC
def test_ideal_axes_and_diagonals_have_no_error():
    ideal = model.Parameters()
    codes = [(0, 31, 0, 0), (0, 0, 0, 31), (1, 31, 0, 0), (0, 0, 1, 31), (0, 22, 0, 22), (1, 22, 1, 22)]
    lags = model.lag_deg(model.output(ideal, codes))
    assert measure.wrap(lags - [0, 90, 180, 270, 45, 225]) == pytest.approx(np.zeros(6), abs=1e-9)


def test_ideal_rounded_cosines_give_their_rounding_error():
    lags, amplitudes, figures = model.predict(model.Parameters(), model.rounded_cosine_table())
    assert figures["phase_rms_deg"] == pytest.approx(measure.rms(cosine_errors()), rel=1e-9)
    assert figures["phase_rms_deg"] == pytest.approx(0.01454, abs=1e-4)
    assert amplitudes[0] == pytest.approx(31 * 0.012)


def test_quadrature_error_moves_the_q_states():
    tilted = model.Parameters(quadrature_error_deg=2.0)
    lags = model.lag_deg(model.output(tilted, [(0, 31, 0, 0), (0, 0, 0, 31)]))
    assert lags[1] - lags[0] == pytest.approx(92.0)


# SIGNS
def test_sign_bit_inverts_the_path():
    ideal = model.Parameters()
    positive, negative = model.output(ideal, [(0, 21, 0, 0), (1, 21, 0, 0)])
    assert negative == pytest.approx(-positive)


def test_q_leading_is_caught():
    leading = model.Parameters(q_gain=0.012j)
    _, _, figures = model.predict(leading, model.rounded_cosine_table())
    assert figures["phase_rms_deg"] > 90
    lags = model.lag_deg(model.output(leading, [(0, 0, 0, 31)]))
    assert lags[0] == pytest.approx(-90)


# GAIN FIT
def test_fit_recovers_weights_gains_and_compression():
    truth = model.Parameters(i_gain=0.013 * np.exp(-0.3j), q_gain=-0.0125j * np.exp(-0.32j),
                             i_weights=[1.02, 2.0, 4.1, 7.9, 15.98], q_weights=[1, 2, 4, 8, 16],
                             i_negative=0.98 + 0.01j, feedthrough=0.002 + 0.001j, compression=0.3 + 0.05j)
    fitted, misfit = model.fit_gain(model_bench.SWEEP, sweep_responses(truth), quadrature_error_deg=1.5)
    assert misfit < 1e-9
    assert fitted.i_weights == pytest.approx(truth.i_weights, rel=1e-6)
    assert fitted.compression == pytest.approx(truth.compression, rel=1e-6)
    assert fitted.i_negative == pytest.approx(truth.i_negative, rel=1e-6)
    assert fitted.quadrature_error_deg == 1.5
    assert model.msb_ratio(fitted.i_weights) == pytest.approx(2.0228, rel=1e-3)


def test_halved_msb_gives_ratio_one():
    truth = model.Parameters(i_weights=[1, 2, 4, 8, 8])
    fitted, _ = model.fit_gain(model_bench.SWEEP, sweep_responses(truth))
    assert model.msb_ratio(fitted.i_weights) == pytest.approx(1.0, rel=1e-6)
    assert model.msb_ratio(fitted.q_weights) == pytest.approx(2.0, rel=1e-6)


def test_fit_needs_every_bit_and_code_zero():
    codes = [row for row in model_bench.SWEEP if row != (0, 8, 0, 0)]
    with pytest.raises(model.ModelError, match="lacks"):
        model.fit_gain(codes, model.output(model.Parameters(), codes))
    with pytest.raises(model.ModelError):
        model.fit_gain(model_bench.SWEEP, sweep_responses(model.Parameters())[:-1])
    responses = sweep_responses(model.Parameters())
    responses[3] = np.nan
    with pytest.raises(model.ModelError, match="non-finite"):
        model.fit_gain(model_bench.SWEEP, responses)


def test_magnitude_beyond_full_scale_fails():
    with pytest.raises(model.ModelError):
        model.output(model.Parameters(), [(0, 32, 0, 0)])


# LEESON
def test_leeson_known_point():
    # 2FkT/P with F = 1 at 1 mW and 300.15 K, times (5.8 GHz / (2 Q 1 MHz))^2 with Q = 10
    assert model.leeson_dbc_hz(1e6, 5.8e9, 10, 1.0, 1e-3) == pytest.approx(-121.567, abs=0.001)
    # F = 2 and a 100 kHz flicker corner at 100 kHz: 3 dB each, 20 dB a decade inside the resonator
    assert model.leeson_dbc_hz(1e5, 5.8e9, 10, 2.0, 1e-3, flicker_corner_hz=1e5) == pytest.approx(-95.547, abs=0.001)


# DAC SPREAD
def dac_copy(half_a, half_b, keep=(250e-6, 250e-6), half_unit=22.6e-6):
    """e1 and e2 of one DAC at codes 0 and +-2^k from its halves' relative currents."""
    a = half_unit * model.BINARY * np.asarray(half_a)
    b = half_unit * model.BINARY * np.asarray(half_b)
    currents = {0: (keep[0] + a.sum(), keep[1] + b.sum())}
    for k, weight in enumerate(model.BINARY.astype(int)):
        currents[weight] = (currents[0][0] + b[k], currents[0][1] - b[k])
        currents[-weight] = (currents[0][0] - a[k], currents[0][1] + a[k])
    return currents


def test_unit_spread_of_ideal_copies_is_zero():
    spread = model.unit_spread([dac_copy(np.ones(5), np.ones(5)) for _ in range(4)])
    assert spread.unit == pytest.approx(0, abs=1e-9)
    assert spread.scale == pytest.approx(0, abs=1e-9)
    assert spread.offset == pytest.approx(0, abs=1e-9)


def test_unit_spread_recovers_a_known_sigma():
    generator = np.random.default_rng(3)
    sigma = 0.02
    copies = [dac_copy(1 + sigma * generator.standard_normal(5) / np.sqrt(model.BINARY),
                       1 + sigma * generator.standard_normal(5) / np.sqrt(model.BINARY)) for _ in range(400)]
    assert model.unit_spread(copies).unit == pytest.approx(sigma, rel=0.05)


def test_unit_spread_reads_keep_alive_offset_in_lsb():
    copies = [dac_copy(np.ones(5), np.ones(5), keep=(250e-6 + delta, 250e-6)) for delta in (-45.2e-6, 0.0, 45.2e-6)]
    assert model.unit_spread(copies).offset == pytest.approx(1.0)


def test_unit_spread_needs_every_code():
    broken = dac_copy(np.ones(5), np.ones(5))
    del broken[-16]
    with pytest.raises(model.ModelError, match="lacks"):
        model.unit_spread([dac_copy(np.ones(5), np.ones(5)), dac_copy(np.ones(5), np.ones(5)), broken])


def test_monte_carlo_grows_with_spread():
    cosine = model.rounded_cosine_table()
    still, _ = model.monte_carlo(model.Parameters(), cosine, model.Spread(0, 0, 0), parts=20)
    assert still == pytest.approx(np.full(20, measure.rms(cosine_errors())))
    small, _ = model.monte_carlo(model.Parameters(), cosine, model.Spread(0.01, 0, 0), parts=200)
    large, _ = model.monte_carlo(model.Parameters(), cosine, model.Spread(0.04, 0, 0), parts=200)
    assert np.percentile(large, 99) > 2 * np.percentile(small, 99)


# PARAMETERS FILE
def test_parameters_round_trip():
    parameters = model.Parameters(i_gain=0.01 - 0.002j, i_weights=[1, 2, 4, 8, 15.5], corner="tt", run="run here")
    again = model.Parameters.from_json(parameters.to_json())
    assert again == parameters


@pytest.mark.parametrize("text", ["", "{", "[]", '{"i_gain": 1}'])
def test_garbled_parameters_fail(text):
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(text)


@pytest.mark.parametrize("key, value", [("quadrature_error_deg", "abc"), ("i_weights", [1, 2, 4, 8]),
                                        ("feedthrough", {"re": 0}), ("q_gain", None)])
def test_garbled_parameter_values_fail(key, value):
    data = json.loads(model.Parameters().to_json())
    data[key] = value
    with pytest.raises(model.ModelError, match=key):
        model.Parameters.from_json(json.dumps(data))


def test_zero_gain_parameters_fail():
    text = model.Parameters(i_gain=0j).to_json()
    with pytest.raises(model.ModelError, match="zero gain"):
        model.Parameters.from_json(text)


# CODE TABLE
def test_ideal_model_chooses_rounded_cosines():
    assert np.array_equal(table.choose(model.Parameters()), model.rounded_cosine_table())


def test_table_corrects_gain_imbalance():
    weak_q = model.Parameters(q_gain=-0.012j * 10 ** (-1.0 / 20) * np.exp(-0.05j))
    _, _, chosen = model.predict(weak_q, table.choose(weak_q))
    _, _, cosine = model.predict(weak_q, model.rounded_cosine_table())
    assert cosine["phase_rms_deg"] > 2.5
    assert chosen["phase_rms_deg"] < 0.5 * cosine["phase_rms_deg"]


def test_table_files_of_rounded_cosines():
    cosine = model.rounded_cosine_table()
    hex_text = table.hex_text(cosine)
    assert hex_text.splitlines()[1:4] == ["7c0", "74c", "596"]
    assert "4'd10: {i_s, i_m, q_s, q_m} = {1'b1, 5'd22, 1'b1, 5'd22};" in table.svh_text(cosine, "").splitlines()
    assert table.pwl_lines(cosine) == (CASES / "vm_codes_cosine.inc").read_text().splitlines()


def test_hex_round_trip_and_garbled_hex(tmp_path):
    path = tmp_path / "table.hex"
    path.write_text(table.hex_text(model.rounded_cosine_table()))
    assert np.array_equal(table.read_hex(path), model.rounded_cosine_table())
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(table.TableError, match="15 words"):
        table.read_hex(path)
    path.write_text("7c0\nxyz\n")
    with pytest.raises(table.TableError, match="not a table word"):
        table.read_hex(path)
    with pytest.raises(table.TableError):
        table.read_hex(tmp_path / "missing.hex")


def test_table_command_fails_on_missing_parameters(tmp_path):
    assert table.main([str(tmp_path / "missing.json")]) == 1


# BENCH PIECES
def test_agreement_relative_to_state_zero():
    transistor = np.arange(16) * 22.5
    assert model_bench.agreement(transistor + 40.0, transistor) == pytest.approx(0)
    shifted = transistor + np.where(np.arange(16) == 5, 4.0, 0.0)
    assert model_bench.agreement(shifted, transistor) == pytest.approx(4 / 4)
    assert model_bench.agreement(transistor, shifted) == pytest.approx(1.0)
    assert model_bench.agreement(transistor + 359.0 * (np.arange(16) == 3), transistor) == pytest.approx(0.25)


def test_mismatch_header_swaps_sections(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    diodes = tmp_path / "diodes.lib"
    diodes.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {library} mos_tt\n.lib {diodes} dio_tt\n.option seed=1\n")

    class Runner:
        pass
    runner = Runner()
    runner.header, runner.folder = header, tmp_path
    sampled = model_bench.mismatch_header(runner)
    lines = sampled.header.read_text().splitlines()
    assert lines[1].endswith("mos_tt_mismatch") and lines[2].endswith("dio_tt") and lines[3] == ".option seed=1"
    assert runner.header == header
    header.write_text(f"* tt\n.lib {diodes} dio_tt\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.mismatch_header(runner)


def test_top_log_must_hold_every_state(tmp_path):
    class Done:
        def wait(self):
            return 0
    log = tmp_path / "top_bench.log"
    states = "".join(f"state {k:2d}: lag {22.5 * k:7.2f} deg, error +0.00 deg, amplitude 0.350 V\n" for k in range(16))
    log.write_text(states + "phase_rms_deg = 0.5\n")
    lags, rms = model_bench.top_lags(Done(), log)
    assert lags[15] == pytest.approx(337.5) and rms == 0.5
    log.write_text(states.replace("state 12", "state 13") + "phase_rms_deg = 0.5\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.top_lags(Done(), log)
    log.write_text(states)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.top_lags(Done(), log)
