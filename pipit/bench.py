import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, raw

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 5.8e9
TOLERANCE_HZ = 1e6
MAX_RUNS = 8
MAX_STEP_V = 0.6
# Each corner's start is where its search ended last, to the six digits that the deck takes, so
# that the search there ends on its first run.
START_V = {"tt": 1.34209, "slow_cold": 1.53281, "fast_hot": 1.10649}
DEFAULT_START_V = 1.40
SLOPE_HZ_PER_V = 1.0e9  # tuning slope near 5.8 GHz at tt
FAILURE = "error|aborted|timestep too small"


class BenchError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff")
    return value


def expand(text):
    """The project's own includes written out, with $ROOT filled in, because ngspice does not expand it
    inside a model's parameters (the d_cosim library path)."""
    def include(match):
        return expand((ROOT / match[1]).read_text())
    text = re.sub(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$", include, text)
    return text.replace("$ROOT", str(ROOT))


class Runner:
    """ngspice runs in the corner's folder, each deck with the corner's header and cells."""

    def __init__(self):
        self.folder = Path(_environment("SIGNOFF_DIR"))
        self.header = Path(_environment("SIGNOFF_HEADER"))
        self.cells = Path(_environment("SIGNOFF_NETLIST"))
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        (self.folder / ".spiceinit").write_text("set norefvalue\n" + kit.read_text())
        self.environment = dict(os.environ, PDK="ihp-sg13g2")

    def run(self, bench, name, **params):
        """Run benches/BENCH.sp with its .param values replaced, and return its log."""
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        body = expand("\n".join(lines[1:]))
        for key, value in params.items():
            body, count = re.subn(rf"(?m)^(\.param .*\b{key})=\S+", rf"\g<1>={value:.6g}", body)
            if count != 1:
                raise BenchError(f"benches/{bench}.sp has no .param {key}")
        return self.simulate(name, f"{lines[0]}\n.include {self.header}\n.include {self.cells}\n{body}\n")

    def simulate(self, name, deck_text, timeout=None, failure=FAILURE):
        """Write NAME.sp, run it in ngspice in the corner's folder and return its log. A log line
        that matches failure voids the run."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                  stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
        text = log.read_text(errors="replace")
        failed = re.search(rf"(?im)^.*({failure}).*$", text)
        if done.returncode or failed:
            raise BenchError(f"{deck.name} failed: {failed[0].strip() if failed else f'exit {done.returncode}'}")
        return text


def frequency(runner, vtune, step, **params):
    log = runner.run("tune", f"tune_{step}", vtune_set=vtune, **params)
    match = re.search(r"(?m)^f_ghz\s*=\s*(\S+)", log)
    if not match:
        raise BenchError(f"tune_{step}.log has no f_ghz")
    return float(match[1]) * 1e9


def search(frequency_at, start=DEFAULT_START_V):
    """Tuning voltage for 5.8 GHz, from a start near the expected voltage.

    Secant steps, at most MAX_STEP_V each, until 5.8 GHz is bracketed, then false position inside
    the bracket. frequency_at(vtune, step) runs the VCO and returns its frequency in Hz."""
    points = []
    guess = start
    for step in range(MAX_RUNS):
        points.append((guess, frequency_at(guess, step)))
        print(f"search {step}: vtune {guess:.4f} V, {points[-1][1] / 1e9:.4f} GHz")
        if abs(points[-1][1] - TARGET_HZ) <= TOLERANCE_HZ:
            return points[-1]
        below = [point for point in points if point[1] < TARGET_HZ]
        above = [point for point in points if point[1] > TARGET_HZ]
        if below and above:
            (v1, f1), (v2, f2) = max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])
            guess = v1 + (TARGET_HZ - f1) * (v2 - v1) / (f2 - f1)
            margin = 0.05 * (v2 - v1)
            guess = float(np.clip(guess, min(v1, v2) + abs(margin), max(v1, v2) - abs(margin)))
            continue
        if len(points) == 1:
            slope = SLOPE_HZ_PER_V
        else:
            (v1, f1), (v2, f2) = points[-2:]
            slope = (f2 - f1) / (v2 - v1) if v2 != v1 else 0.0
            if slope <= 0:
                raise BenchError("the tuning search stalled")
        vtune = points[-1][0]
        guess = vtune + float(np.clip((TARGET_HZ - points[-1][1]) / slope, -MAX_STEP_V, MAX_STEP_V))
        guess = float(np.clip(guess, 0.0, 2.5))
        if guess == vtune:
            raise BenchError("5.8 GHz lies outside the tuning range")
    raise BenchError(f"no tuning voltage within {TOLERANCE_HZ / 1e6:.0f} MHz of 5.8 GHz after {len(points)} runs")


def start_voltage():
    return START_V.get(os.environ.get("SIGNOFF_CORNER", ""), DEFAULT_START_V)


def tuning(runner):
    """Tuning voltage and frequency at 5.8 GHz, from the tune deck's search at the corner."""
    return search(lambda vtune, step: frequency(runner, vtune, step), start_voltage())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pipit.bench")
    parser.add_argument("bench", choices=["top", "selftest", "ramp"])
    parser.add_argument("--first", type=float, help="start of state 0, s")
    parser.add_argument("--dwell", type=float, help="time a state, s")
    parser.add_argument("--settle", type=float, help="time left out after each step, s")
    parser.add_argument("--ramp", type=float, help="rise time of vdd and vlogic from 0, s (ramp bench; the deck's 10 ns if not given)")
    parser.add_argument("--iref-rise", type=float, help="rise time of iref from 0, s (ramp bench; the deck's 1 ns if not given)")
    args = parser.parse_args(argv)
    timing = (args.first, args.dwell, args.settle)
    if args.bench != "ramp" and None in timing:
        parser.error(f"{args.bench} needs --first, --dwell and --settle")
    rises = {"ramp": args.ramp, "iref_rise": args.iref_rise}
    for key, value in rises.items():
        option = "--" + key.replace("_", "-")
        if value is not None and args.bench != "ramp":
            parser.error(f"{option} is the ramp bench's")
        if value is not None and value <= 0:
            parser.error(f"{option} must be positive")
    try:
        runner = Runner()
        if args.bench == "ramp":
            runner.run("ramp", "ramp", **{key: value for key, value in rises.items() if value is not None})
            figures, states, worst = measure.ramp(runner.folder)
        else:
            vtune, hertz = tuning(runner)
            runner.run(args.bench, args.bench, vtune_set=vtune)
            figures, states, worst = getattr(measure, args.bench)(runner.folder, *timing)
            figures = {"vtune_v": vtune, "search_f_ghz": hertz / 1e9, **figures}
        measure.report(figures, states, worst)
        if args.bench != "ramp":
            measure.repeat_check(figures)
    except (BenchError, measure.MeasureError, raw.RawError, netlist.NetlistError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
