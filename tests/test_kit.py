import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_varactor_case(folder, temperature):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    deck = (CASES / "varactor_substrate.sp").read_text().replace(".temp 85", f".temp {temperature}")
    (folder / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    return done.returncode, done.stdout + done.stderr


# The schematic keeps the varactor substrate pins on vtune because of this stop. When the kit's
# model runs hot, the pins go back to the substrate and this case goes.
def test_varactor_substrate_diode_stops_the_run_when_hot(tmp_path):
    code, log = run_varactor_case(tmp_path, 85)
    assert code != 0 and "timestep too small" in log.lower() and "dsubw" in log, log


def test_varactor_substrate_diode_runs_at_50_c(tmp_path):
    code, log = run_varactor_case(tmp_path, 50)
    assert code == 0 and "v(well)" in log, log
