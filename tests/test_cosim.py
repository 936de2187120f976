import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cosim_simultaneous_inputs.sp"
LIBRARY = ROOT / "build" / "rtl" / "pipit_ctrl_cosim.so"
FIRST, DWELL, STEPS = 8e-9, 1e-9, 241


class WrongOutputs(Exception):
    pass


def code_table():
    rows = re.findall(r"4'd(\d+):\s*\{i_s, i_m, q_s, q_m\} = \{1'b(\d), 5'd(\d+), 1'b(\d), 5'd(\d+)\}",
                      (ROOT / "rtl" / "pipit_table.svh").read_text())
    assert len(rows) == 16, "rtl/pipit_table.svh does not hold 16 rows"
    return {int(code): int(i_s) << 11 | int(i_m) << 6 | int(q_s) << 5 | int(q_m)
            for code, i_s, i_m, q_s, q_m in rows}


def run_case(folder, skew):
    """Run the case with the given skew and return the code and output word read at the end of each dwell."""
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make rtl first"
    text, count = re.subn(r"(?m)^(\.param vlogic=\S+) skew=\S+", rf"\g<1> skew={skew}", CASE.read_text())
    assert count == 1, f"{CASE.name} has no .param skew"
    (folder / CASE.name).write_text(text.replace('simulation="build/', f'simulation="{ROOT}/build/'))
    done = subprocess.run(["ngspice", "-b", CASE.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)error|cannot|failed", log), log[-3000:]

    data = np.loadtxt(folder / "cosim_steps.txt")
    times = FIRST + (np.arange(STEPS) + 0.9) * DWELL
    rows = np.searchsorted(data[:, 0], times)
    codes = data[rows, 1].astype(int)
    words = data[rows, 3].astype(int)
    assert len(set(zip(codes[:-1], codes[1:]))) == 240, "the case no longer steps every code to every other code"
    return codes, words


def check(folder, skew):
    table = code_table()
    codes, words = run_case(folder, skew)
    wrong = [(k, codes[k - 1], code, word) for k, (code, word) in enumerate(zip(codes, words))
             if word != table[code]]
    if wrong:
        raise WrongOutputs(f"{len(wrong)} of {STEPS} steps wrong, first (step, from, to, outputs): "
                           + ", ".join(f"({k}, {a}, {b}, {w:#x})" for k, a, b, w in wrong[:5]))


# bits 40 ps apart, as the top bench drives them
def test_skewed_bits_reach_the_dac(tmp_path):
    check(tmp_path, "40p")


# Strict, so that an ngspice with the fault cleared fails here and the skew and pending row can go.
@pytest.mark.xfail(raises=WrongOutputs, strict=True,
                   reason="tool: d_cosim loses inputs or outputs when bits change femtoseconds apart "
                          "(cosim_simultaneous_inputs in signoff/pending)")
def test_simultaneous_bits_reach_the_dac(tmp_path):
    check(tmp_path, "0")
