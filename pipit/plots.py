import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, raw
from .phase_noise import NoiseError, read_curve

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE_IN = (6.0, 4.5)
DPI = 100
TUNE_BAND_GHZ = (5.725, 5.875)
DETECTOR_AVERAGE_S = 1e-9
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


# PARSING
def text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"missing input {path}: {error.strerror}") from None


def read_states(log):
    """Each state's lag behind state 0 (deg), its phase error (deg) and its amplitude (V) from a bench log."""
    pattern = rf"(?m)^state\s+(\d+): lag\s+({NUMBER}) deg, error\s+({NUMBER}) deg, amplitude\s+({NUMBER}) V(?:,.*)?$"
    rows = [(int(k), float(lag), float(error), float(amplitude)) for k, lag, error, amplitude in re.findall(pattern, log)]
    if [row[0] for row in rows] != list(range(measure.STATES)):
        raise PlotError(f"expected states 0 to {measure.STATES - 1} once each, found {[row[0] for row in rows]}")
    states = np.array(rows)
    return states[:, 1], states[:, 2], states[:, 3]


def read_search(log):
    """Tuning voltages (V) and frequencies (GHz) of the tuning search in a bench log."""
    points = re.findall(rf"(?m)^search \d+: vtune ({NUMBER}) V, ({NUMBER}) GHz$", log)
    if not points:
        raise PlotError("found no tuning-search points")
    return [(float(volts), float(ghz)) for volts, ghz in points]


def read_vco_points(log):
    """Tuning voltages (V) and frequencies (GHz) that the vco bench reports."""
    points = re.findall(rf"(?m)^vtune ({NUMBER}) V: ({NUMBER}) GHz,", log)
    if len(points) != 3:
        raise PlotError(f"expected 3 vco bench points, found {len(points)}")
    return [(float(volts), float(ghz)) for volts, ghz in points]


def read_timing(command):
    """First state, dwell and settle times (s) from a bench's command line."""
    timing = []
    for option in ("first", "dwell", "settle"):
        match = re.search(rf"--{option}\s+({NUMBER})", command)
        if not match:
            raise PlotError(f"the command has no --{option}: {command.strip()}")
        timing.append(float(match[1]))
    return timing


def cell_sources(cells):
    """Which cells a bench held extracted and which as schematics, from the cells it ran."""
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", cells)
    extracted = set(re.findall(r"(?im)^\*\s*(\S+), extracted", cells))
    drawn = [name for name in names if name in extracted]
    schematic = [name for name in names if name not in extracted]
    parts = []
    if drawn:
        parts.append("extracted " + ", ".join(drawn))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts) or None


def detector_phases(vectors, first, dwell, settle):
    """Self-test phase of each state (deg), from the detector outputs averaged at the end of its window."""
    time = vectors["time"]
    levels = []
    for positive, negative in (("v(stip)", "v(stin)"), ("v(stqp)", "v(stqn)")):
        signal = vectors[positive] - vectors[negative]
        means = []
        for _, stop in measure.state_windows(first, dwell, settle):
            chosen = (time >= stop - DETECTOR_AVERAGE_S) & (time <= stop)
            if chosen.sum() < 4:
                raise PlotError(f"the detector outputs do not cover {stop:.4g} s")
            means.append(np.trapezoid(signal[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))
        levels.append(means)
    phases = measure.detector_lag(*levels)
    return measure.wrap(phases - phases[0]) % 360


def run_label(folder):
    """The command that made a sign-off folder, from its report."""
    report = Path(folder) / "report.json"
    if report.exists():
        try:
            return f"signoff run signoff/{json.loads(report.read_text())['name']}.toml"
        except (ValueError, KeyError):
            raise PlotError(f"{report} has no run name") from None
    return f"signoff sim, {folder}"


# RUN FOLDER
class Run:
    def __init__(self, folder, label=None):
        self.folder = Path(folder)
        self.label = label or run_label(self.folder)

    def bench(self, bench, corner):
        path = self.folder / "spec" / bench / corner
        if not path.is_dir():
            raise PlotError(f"missing input {path}")
        return path

    def caption(self, bench, source=None):
        cell = ""
        if source:
            cells = text(self.bench(bench, CORNERS[0]) / "cells.spice")
            cell = f"\n{cell_sources(cells) or 'no cells'}"
        return f"{self.label}, {bench}, {' / '.join(CORNERS)}{cell}"


# PLOTS
def _figure(plt, **options):
    return plt.subplots(figsize=SIZE_IN, dpi=DPI, **options)


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def states_polar(plt, run, out):
    figure, axis = _figure(plt, subplot_kw={"projection": "polar"})
    for corner in CORNERS:
        lags, _, amplitudes = read_states(text(run.bench("top", corner) / "command.log"))
        angles = np.radians(-lags)
        axis.plot(np.append(angles, angles[0]), np.append(amplitudes, amplitudes[0]), "o-", markersize=3,
                  linewidth=0.8, color=COLORS[corner], label=corner)
    axis.set_rmin(0)
    axis.set_rticks([0.1, 0.2, 0.3])
    axis.set_rlabel_position(100)
    axis.set_title(f"LO port, 16 states (lag clockwise, amplitude V)\n{run.caption('top', True)}", fontsize=8)
    axis.legend(loc="lower left", fontsize=7, bbox_to_anchor=(-0.15, -0.1))
    _save(plt, figure, out / "states_polar.png")


def state_errors(plt, run, out):
    figure, (phase_axis, level_axis) = _figure(plt, nrows=2, sharex=True)
    for corner in CORNERS:
        _, errors, amplitudes = read_states(text(run.bench("top", corner) / "command.log"))
        level = 20 * np.log10(amplitudes)
        states = np.arange(measure.STATES)
        phase_axis.plot(states, errors, "o-", markersize=3, color=COLORS[corner], label=corner)
        level_axis.plot(states, level - level.mean(), "o-", markersize=3, color=COLORS[corner], label=corner)
    phase_axis.set_ylabel("phase error (deg)")
    level_axis.set_ylabel("amplitude error (dB)")
    level_axis.set_xlabel("state")
    level_axis.set_xticks(range(measure.STATES))
    for axis in (phase_axis, level_axis):
        axis.grid(alpha=0.3)
    phase_axis.legend(fontsize=7)
    phase_axis.set_title(f"phase and amplitude error against state\n{run.caption('top', True)}", fontsize=8)
    _save(plt, figure, out / "state_errors.png")


def tuning(plt, run, out):
    figure, axis = _figure(plt)
    for corner in CORNERS:
        points = [point for bench in ("top", "selftest") for point in read_search(text(run.bench(bench, corner) / "command.log"))]
        points += read_vco_points(text(run.bench("vco", corner) / "run.log"))
        volts, ghz = np.array(sorted(set(points))).T
        axis.plot(volts, ghz, "o-", markersize=3, color=COLORS[corner], label=corner)
    axis.axhspan(*TUNE_BAND_GHZ, color="0.85", label="5.725 to 5.875 GHz")
    axis.axhline(5.8, color="0.5", linewidth=0.8)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("VCO frequency (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"tuning curve: search points of top and selftest, and the vco bench\n{run.caption('vco', True)}", fontsize=8)
    _save(plt, figure, out / "tuning.png")


def selftest(plt, run, out):
    figure, (phase_axis, error_axis) = _figure(plt, nrows=2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        folder = run.bench("selftest", corner)
        lags, _, _ = read_states(text(folder / "command.log"))
        timing = read_timing(text(folder / "command.log.cmd"))
        try:
            detector = detector_phases(raw.read(folder / "selftest.raw"), *timing)
        except (raw.RawError, KeyError) as error:
            raise PlotError(f"{folder / 'selftest.raw'}: {error}") from None
        phase_axis.plot(lags, detector, "o", markersize=3, color=COLORS[corner], label=corner)
        error_axis.plot(lags, measure.wrap(detector - lags), "o-", markersize=3, color=COLORS[corner])
    phase_axis.plot([0, 360], [0, 360], color="0.6", linewidth=0.8)
    phase_axis.set_ylabel("self-test phase (deg)")
    error_axis.set_ylabel("difference (deg)")
    error_axis.set_xlabel("transient phase at the LO port (deg)")
    for axis in (phase_axis, error_axis):
        axis.grid(alpha=0.3)
    phase_axis.legend(fontsize=7)
    phase_axis.set_title(f"self-test phase against transient phase, 16 states\n{run.caption('selftest', True)}", fontsize=8)
    _save(plt, figure, out / "selftest.png")


def isf_label(folder):
    """The ISF run's folder and the cells it simulated, from its log."""
    match = re.search(r"(?m)^cells: (.+)$", text(Path(folder) / "isf.log"))
    if not match:
        raise PlotError(f"{Path(folder) / 'isf.log'} does not name its cells")
    return f"python3 -m pipit.isf, {folder}, tt, cells: {match[1].strip()}"


def phase_noise(plt, run, out, isf_folder=None):
    figure, axis = _figure(plt)
    try:
        for corner in CORNERS:
            offsets, levels = read_curve(run.bench("phase_noise", corner) / "pn_curve.csv")
            axis.semilogx(offsets, levels, color=COLORS[corner], label=f"Leeson, {corner}")
        caption = run.caption("phase_noise", True)
        sources = [f"Leeson: {caption}" + ("" if str(run.folder) in caption else f", in {run.folder}")]
        if isf_folder:
            offsets, levels = read_curve(Path(isf_folder) / "isf_curve.csv")
            axis.semilogx(offsets, levels, "k--", label=f"ISF, tt ({isf_folder})")
            sources.append(f"ISF: {isf_label(isf_folder)}")
    except (NoiseError, PlotError) as error:
        plt.close(figure)
        raise PlotError(str(error)) from None
    axis.plot(1e6, -108, "kv", label="stretch limit at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("phase noise at 5.8 GHz, estimates from .noise, not a periodic noise analysis\n" + "\n".join(sources),
                   fontsize=7)
    _save(plt, figure, out / "phase_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pipit.plots")
    parser.add_argument("run", nargs="?", default="build/signoff/pipit", help="sign-off run folder")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--label", help="the command that made the run, for the titles")
    parser.add_argument("--phase-noise", help="another run folder that holds the phase_noise bench")
    parser.add_argument("--isf", help="a run folder of python3 -m pipit.isf, drawn with the Leeson curves")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    run = Run(args.run, args.label)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for plot in (states_polar, state_errors, tuning, selftest):
            plot(plt, run, out)
        noise_run = Run(args.phase_noise) if args.phase_noise else run
        if args.phase_noise or args.isf or (noise_run.folder / "spec" / "phase_noise").is_dir():
            phase_noise(plt, noise_run, out, args.isf)
        else:
            print(f"no phase_noise bench in {noise_run.folder}: phase_noise.png not made")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
