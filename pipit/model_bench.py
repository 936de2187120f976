import copy
import os
import re
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, measure, model, netlist, raw, table

ROOT = bench.ROOT
LO_HZ = 5.8e9
QVCO_WINDOW = (5e-9, 13.5e-9)
VM_FIRST = 10e-9
VM_START = 14e-9
VM_DWELL = 3e-9
VM_SETTLE = 1.2e-9
PARTS = 2000
MC_SEED = 1
DAC_COPIES = 8
DAC_CODES = (0, 1, 2, 4, 8, 16, 31, -1, -2, -4, -8, -16, -31)
TOP_COMMAND = ["-m", "pipit.bench", "top", "--first", "40e-9", "--dwell", "3e-9", "--settle", "1.2e-9"]


def single_path(path, sign, magnitude):
    row = [0, 0, 0, 0]
    row[path], row[path + 1] = sign, magnitude
    return tuple(row)


# Gain against code: code 0, then each path's single bits, full scale, two mid codes for the
# compression, and the negative sign at full scale and at the MSB
SWEEP = [(0, 0, 0, 0)] + [
    single_path(path, sign, magnitude)
    for path in (0, 2)
    for sign, magnitude in [(0, 1), (0, 2), (0, 4), (0, 8), (0, 16), (0, 31), (0, 15), (0, 24), (1, 31), (1, 16)]
]


class ModelBenchError(Exception):
    pass


def mismatch_header(runner):
    """The corner's header with each .lib section swapped for its _mismatch variant where the kit has one."""
    lines, swapped = [], 0
    for line in runner.header.read_text().splitlines():
        match = re.match(r"(?i)^\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            library = Path(match[1]).read_text(errors="replace")
            variant = f"{match[2]}_mismatch"
            if re.search(rf"(?im)^\.lib\s+{variant}\s*$", library):
                line = f".lib {match[1]} {variant}"
                swapped += 1
        lines.append(line)
    if not swapped:
        raise ModelBenchError(f"{runner.header} has no section with a mismatch variant")
    path = runner.folder / "mismatch_header.spice"
    path.write_text("\n".join(lines) + "\n")
    sampled = copy.copy(runner)
    sampled.header = path
    return sampled


# BLOCK RUNS
def dac_currents(runner):
    """e1 and e2 currents of each DAC copy at each code, from the mismatch run."""
    currents_file = runner.folder / "model_dac_currents.txt"
    currents_file.unlink(missing_ok=True)
    mismatch_header(runner).run("model_dac", "model_dac")
    text = currents_file.read_text()
    lines = re.findall(r"(?m)^current (\d+) (-?\d+) (\S+) (\S+)\s*$", text)
    if len(lines) != len(text.splitlines()):
        raise ModelBenchError(f"{currents_file} holds lines that are not currents")
    copies = [dict() for _ in range(DAC_COPIES)]
    for copy_index, code, e1, e2 in lines:
        copies[int(copy_index)][int(code)] = (float(e1), float(e2))
    for currents in copies:
        if sorted(currents) != sorted(DAC_CODES):
            raise ModelBenchError(f"{currents_file} lacks some copy's currents")
    return copies


def qvco(runner):
    """Tuning search on the qvco in its loads; frequency, swing and quadrature error at the voltage found."""
    readings = {}

    def frequency_at(vtune, step):
        runner.run("tune", f"tune_{step}", vtune_set=vtune)
        vectors = raw.read(runner.folder / "tune.raw")
        time = vectors["time"]
        vco_i = vectors["v(ip)"] - vectors["v(in)"]
        vco_q = vectors["v(qp)"] - vectors["v(qn)"]
        hertz = measure.frequency(time, vco_i, *QVCO_WINDOW)
        amplitude_i, q_lag = measure.lag(time, vco_q, vco_i, hertz, *QVCO_WINDOW)
        amplitude_q, _ = measure.fit(time, vco_q, hertz, *QVCO_WINDOW)
        swing, _ = measure.fit(time, vco_i, hertz, *QVCO_WINDOW)
        readings[step] = {"hertz": hertz, "quadrature_error_deg": q_lag - 90.0,
                          "swing_v": swing / 2, "q_over_i_db": 20 * np.log10(amplitude_q / swing)}
        return hertz

    vtune, hertz = bench.search(frequency_at, bench.start_voltage())
    last = max(readings)
    if readings[last]["hertz"] != hertz:
        raise ModelBenchError("the tuning search did not end on its last run")
    return {"vtune_v": vtune, **readings[last]}


def gain_sweep(runner, swing_v):
    """Output phasor at the LO port against the source's I, each code of the sweep."""
    (runner.folder / "model_vm_codes.inc").write_text(
        "\n".join(table.pwl_lines(SWEEP, first=VM_FIRST * 1e9, start=VM_START * 1e9, dwell=VM_DWELL * 1e9)) + "\n")
    runner.run("model_vm", "model_vm", lo_amplitude=swing_v)
    vectors = raw.read(runner.folder / "model_vm.raw")
    time = vectors["time"]
    out = vectors["v(lop)"] - vectors["v(lon)"]
    reference = vectors["v(ip)"] - vectors["v(in)"]
    responses = []
    for k in range(len(SWEEP)):
        start = VM_START + k * VM_DWELL + VM_SETTLE
        amplitude, lag = measure.lag(time, out, reference, LO_HZ, start, VM_START + (k + 1) * VM_DWELL)
        responses.append(model.phasor(amplitude, lag))
    return np.array(responses)


# TRANSISTOR RUN
def start_top(folder):
    """The top bench's own tuning search and 16-state run, in a folder of its own."""
    top_folder = folder / "top"
    top_folder.mkdir(exist_ok=True)
    log = open(top_folder / "top_bench.log", "w")
    process = subprocess.Popen([sys.executable, *TOP_COMMAND], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, SIGNOFF_DIR=str(top_folder)), start_new_session=True)
    return process, top_folder / "top_bench.log"


def stop(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def top_lags(process, log):
    """Each state's lag relative to state 0 from the top bench's log, and its phase_rms_deg."""
    if process.wait():
        raise ModelBenchError(f"the 16-state run failed, see {log}")
    text = log.read_text()
    found = re.findall(r"(?m)^state\s+(\d+): lag\s+(\S+) deg", text)
    if [int(k) for k, _ in found] != list(range(measure.STATES)):
        raise ModelBenchError(f"{log} does not hold the 16 states")
    rms = re.search(r"(?m)^phase_rms_deg = (\S+)", text)
    if not rms:
        raise ModelBenchError(f"{log} has no phase_rms_deg")
    return np.array([float(lag) for _, lag in found]), float(rms[1])


def agreement(model_lags, transistor_lags):
    """RMS over the states of the difference of lags relative to state 0."""
    model_relative = np.asarray(model_lags) - model_lags[0]
    transistor_relative = np.asarray(transistor_lags) - transistor_lags[0]
    return measure.rms(measure.wrap(model_relative - transistor_relative))


# FIGURES
def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    top = None
    try:
        runner = bench.Runner()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner == "tt":
            top = start_top(runner.folder)

        # the DAC operating points need nothing from the qvco, so they run beside it
        with ThreadPoolExecutor(1) as pool:
            dac_run = pool.submit(dac_currents, runner)
            vco = qvco(runner)
            responses = gain_sweep(runner, vco["swing_v"])
            copies = dac_run.result()
        spread = model.unit_spread(copies)
        parameters, misfit = model.fit_gain(SWEEP, responses, vco["quadrature_error_deg"])
        parameters.corner = corner
        folder = runner.folder.resolve()
        parameters.run = f"run {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}"
        (runner.folder / "model_parameters.json").write_text(parameters.to_json())

        product = table.read_hex()
        lags, amplitudes, figures = model.predict(parameters, product)
        _, _, cosine = model.predict(parameters, model.rounded_cosine_table())
        phase, amplitude = model.monte_carlo(parameters, product, spread, PARTS, MC_SEED)
        full_i = abs(parameters.i_gain) * model.FULL_SCALE
        full_q = abs(parameters.q_gain) * model.FULL_SCALE

        for k in range(measure.STATES):
            print(f"state {k:2d}: lag {(lags[k] - lags[0]) % 360:7.2f} deg, amplitude {amplitudes[k]:.3f} V")
        results = {
            "phase_rms_deg": figures["phase_rms_deg"],
            "phase_max_deg": figures["phase_max_deg"],
            "amplitude_rms_db": figures["amplitude_rms_db"],
            "lo_min_v": figures["lo_min_v"],
            **{f"state_{k}_phase_deg": float((lags[k] - lags[0]) % 360) for k in range(measure.STATES)},
            "cosine_phase_rms_deg": cosine["phase_rms_deg"],
            "cosine_amplitude_rms_db": cosine["amplitude_rms_db"],
            "i_msb_ratio": model.msb_ratio(parameters.i_weights),
            "q_msb_ratio": model.msb_ratio(parameters.q_weights),
            "iq_gain_ratio_db": 20 * np.log10(abs(parameters.q_gain) / abs(parameters.i_gain)),
            "iq_path_phase_deg": float(measure.wrap(model.lag_deg(parameters.q_gain) - model.lag_deg(parameters.i_gain))),
            "feedthrough_db": 20 * np.log10(max(abs(parameters.feedthrough), 1e-12) / full_i),
            "compression_db": -20 * np.log10(abs(1 + parameters.compression * (full_i + full_q) ** 2 / 4)),
            "fit_misfit_pct": 100 * misfit,
            "vtune_v": vco["vtune_v"],
            "vco_f_ghz": vco["hertz"] / 1e9,
            "vco_swing_v": vco["swing_v"],
            "quadrature_error_deg": vco["quadrature_error_deg"],
            "vco_q_over_i_db": vco["q_over_i_db"],
            "unit_spread_pct": 100 * spread.unit,
            "dac_scale_spread_pct": 100 * spread.scale,
            "dac_offset_lsb": spread.offset,
            "mc_phase_rms_p99_deg": float(np.percentile(phase, 99)),
            "mc_amplitude_rms_p99_db": float(np.percentile(amplitude, 99)),
        }
        if top:
            transistor_lags, transistor_rms = top_lags(*top)
            top = None
            results["agreement_rms_deg"] = agreement(lags, transistor_lags)
            results["transistor_phase_rms_deg"] = transistor_rms
        report(results)
    except (bench.BenchError, measure.MeasureError, raw.RawError, netlist.NetlistError, model.ModelError,
            table.TableError, ModelBenchError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if top:
            stop(top[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
