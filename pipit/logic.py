import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "benches" / "logic"
TABLE = RTL / "pipit_table.hex"
TIMEOUT_S = 300


class LogicError(Exception):
    pass


def count(text, name):
    """The value of the one `name = N` line in a simulator's output."""
    values = re.findall(rf"(?m)^{name} = (\d+)[ \t]*$", text)
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def bench_failures(text):
    if re.search(r"(?m)^%(Error|Fatal)", text):
        raise LogicError("the logic bench stopped with an error")
    if count(text, "checks") == 0:
        raise LogicError("the logic bench made no checks")
    return count(text, "failures")


def reset_unknowns(text):
    if count(text, "samples") == 0:
        raise LogicError("the reset test took no samples")
    return count(text, "unknowns")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, folder, log_name):
    """Run one step in the folder, keep its output in LOG_NAME and return it."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{log_name}: no end after {TIMEOUT_S} s")
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{log_name}: {command[0]} exited with {result.returncode}")
    return result.stdout


def logic_bench(folder):
    """Self-checking bench in Verilator, the simulator that runs the RTL in ngspice."""
    build = folder / "verilator"
    run([tool("verilator"), "--binary", "--timing", "-Wall", "-j", "2", "--Mdir", str(build),
         "--top-module", "pipit_ctrl_tb", f"-I{RTL}", str(BENCHES / "pipit_ctrl_tb.sv"), str(RTL / "pipit_ctrl.sv")],
        folder, "logic_build.log")
    if not TABLE.is_file():
        raise LogicError(f"no code table at {TABLE}")
    text = run([str(build / "Vpipit_ctrl_tb"), f"+table={TABLE}"], folder, "logic_bench.log")
    return bench_failures(text)


def reset_test(folder):
    """Reset test in Icarus, whose four-valued logic shows an unknown output."""
    image = folder / "pipit_ctrl_reset_tb.vvp"
    run([tool("iverilog"), "-g2012", f"-I{RTL}", "-s", "pipit_ctrl_reset_tb", "-o", str(image),
         str(BENCHES / "pipit_ctrl_reset_tb.sv"), str(RTL / "pipit_ctrl.sv")], folder, "reset_build.log")
    text = run([tool("vvp"), "-n", str(image)], folder, "reset_test.log")
    return reset_unknowns(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = logic_bench(folder)
        unknowns = reset_test(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
