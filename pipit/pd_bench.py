import math
import os
import re
import subprocess
import sys

from . import bench

# Stand-in amplitudes a side, V (benches/pd.sp, DRIVE). vco_drive gives the tank nodes 0.1146,
# 0.1223 and 0.1097 V (phase_noise swing at 5.8 GHz), and vga_drive the LO port 0.367, 0.353 and
# 0.370 V peak differential (top), in the sign-off run of 1c82059.
DRIVE = {
    "tt": {"vco_drive": 0.1167, "vga_drive": 0.2096},
    "slow_cold": {"vco_drive": 0.1247, "vga_drive": 0.2068},
    "fast_hot": {"vco_drive": 0.1116, "vga_drive": 0.2068},
}
# the crossings take the locked corner of their transistors and temperature
SAME_DRIVE = {"cold_high": "slow_cold", "fast_passives": "slow_cold",
              "hot_low": "fast_hot", "slow_passives": "fast_hot"}
FIGURES = ("selftest_error_deg", "centred_error_deg", "settling_deg", "lo_amplitude_v", "vco_amplitude_v",
           "vector_mv", "offset_mv", "vce_max_v", "lvmos_max_v")
FIGURE = re.compile(r"(?m)^([a-z][a-z0-9_]*) = (\S+)[ \t]*$")
FAILURE = re.compile(r"(?im)^\s*error\b.*$|^.*(failed!|timestep too small|aborted|warning from checkvalid).*$")


def drive(corner):
    """The stand-in amplitudes of a corner, by name."""
    corner = SAME_DRIVE.get(corner, corner)
    if corner not in DRIVE:
        raise bench.BenchError(f"no detector drive for corner {corner or '(none)'}")
    return DRIVE[corner]


def figures(log):
    """Every name = number line of the deck's log, in order; a failed run or a missing figure is an error."""
    failed = FAILURE.search(log)
    if failed:
        raise bench.BenchError(f"pd failed: {failed[0].strip()}")
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise bench.BenchError(f"pd printed {name} = {text}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise bench.BenchError(f"pd printed no {', '.join(missing)}")
    return found


def deck(text, params, header, cells):
    """The deck with its .param lines set and the corner's header and cells included after its title."""
    lines = text.splitlines()
    body = bench.expand("\n".join(lines[1:]))
    for key, value in params.items():
        body, count = re.subn(rf"(?m)^(\.param {key})=\S+", rf"\g<1>={value:.6g}", body)
        if count != 1:
            raise bench.BenchError(f"benches/pd.sp has no .param {key}")
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}\n"


def run(runner, params):
    """benches/pd.sp with the corner's drive, through the runner's header and cells; returns its log.

    Runner.run would take the figure selftest_error_deg for an ngspice error, so figures() judges the log."""
    text = deck((bench.ROOT / "benches" / "pd.sp").read_text(), params, runner.header, runner.cells)
    (runner.folder / "pd.sp").write_text(text)
    log = runner.folder / "pd.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "pd.sp"], cwd=runner.folder, env=runner.environment,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise bench.BenchError(f"pd.sp failed: exit {done.returncode}")
    return log.read_text(errors="replace")


def main():
    try:
        runner = bench.Runner()
        params = drive(os.environ.get("SIGNOFF_CORNER", ""))
        found = figures(run(runner, params))
    except bench.BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
