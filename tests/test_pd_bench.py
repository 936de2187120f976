from pathlib import Path

import pytest

from pipit import bench, pd_bench

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "pd_good.log").read_text()


# FIGURES FROM THE LOG
def test_figures_of_a_good_run():
    found = pd_bench.figures(GOOD)
    assert found["selftest_error_deg"] == pytest.approx(0.827098)
    assert found["centred_error_deg"] == pytest.approx(0.8280418)
    assert found["settling_deg"] == pytest.approx(0.290731)
    assert found["vector_mv"] == pytest.approx(140.8604)
    assert found["offset_mv"] == pytest.approx(2.175506e-3)
    assert found["lvmos_max_v"] == pytest.approx(1.231715)
    assert "state" not in found and "iterations" not in found


def test_missing_figure_fails():
    short = "\n".join(line for line in GOOD.splitlines() if not line.startswith("vce_max_v"))
    with pytest.raises(bench.BenchError, match="vce_max_v"):
        pd_bench.figures(short)


@pytest.mark.parametrize("line", [
    "Error: measure  det_i  avg :",
    " meas tran lo_c avg lo_cos from=1.15e-07 to=1.2e-07 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 6.4e-09, timestep = 1.25e-22: trouble with node",
    "Warning from checkvalid: vector det_i is not available or has zero length.",
])
def test_failed_run_fails(line):
    with pytest.raises(bench.BenchError):
        pd_bench.figures(GOOD + line + "\n")


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_figure_fails(value):
    garbled = GOOD.replace("selftest_error_deg = 8.270980e-01", f"selftest_error_deg = {value}")
    assert garbled != GOOD
    with pytest.raises(bench.BenchError, match="selftest_error_deg"):
        pd_bench.figures(garbled)


# DRIVE PER CORNER
def test_drive_by_corner():
    assert pd_bench.drive("tt") == pd_bench.DRIVE["tt"]
    assert pd_bench.drive("slow_cold") != pd_bench.drive("fast_hot")
    assert pd_bench.drive("cold_high") == pd_bench.DRIVE["slow_cold"]
    assert pd_bench.drive("hot_low") == pd_bench.DRIVE["fast_hot"]


@pytest.mark.parametrize("corner", ["", "ss_hot"])
def test_unknown_corner_fails(corner):
    with pytest.raises(bench.BenchError):
        pd_bench.drive(corner)


# DECK
def test_deck_sets_the_drive():
    text = "Title\n.param vco_drive=0.18\n.param vga_drive=0.225\nV1 a 0 SIN(0 {vco_drive} 5.8g)\n"
    deck = pd_bench.deck(text, {"vco_drive": 0.1244, "vga_drive": 0.2016}, "header.spice", "cells.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["Title", ".include header.spice", ".include cells.spice"]
    assert ".param vco_drive=0.1244" in lines and ".param vga_drive=0.2016" in lines
    assert "0.18" not in deck and "0.225" not in deck


def test_deck_without_the_parameter_fails():
    with pytest.raises(bench.BenchError, match="vga_drive"):
        pd_bench.deck("Title\n.param vco_drive=0.18\n", {"vco_drive": 0.1, "vga_drive": 0.2}, "h", "c")


def test_the_project_deck_takes_every_corner_drive():
    text = (bench.ROOT / "benches" / "pd.sp").read_text()
    for params in pd_bench.DRIVE.values():
        pd_bench.deck(text, params, "h", "c")


def test_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pd_bench.main() == 1
