import pytest

from pipit import datasheet


def write_run(tmp_path):
    run = tmp_path / "pipit" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "phase_rms,tt,0.23,deg,schematic\n"
        "phase_rms,slow_cold,0.24,deg,schematic\n"
        "phase_rms,fast_hot,0.27,deg,schematic\n"
        "quadrature,tt sample 1,0.5,deg,schematic\n"
        "quadrature,tt sample 2,3.5,deg,schematic\n")
    for corner in datasheet.CORNERS:
        place = run / "top" / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text("phase_max_deg = 0.58\nvtune_v = 1.21\nlo_min_v = 0.367\npower_mw = 39.6\n")
        (place / "cells.spice").write_text("* vga_core, extracted by Magic\n.subckt vga_core a\n.ends\n")
    (run / "vco" / "tt_sample_1").mkdir(parents=True)
    (run / "vco" / "tt_sample_1" / "cells.spice").write_text(".subckt vco_core a\n.ends\n")
    config = tmp_path / "pipit.toml"
    config.write_text(
        '[[spec]]\nname = "phase_rms"\nfigure = "top.phase_rms_deg"\nmax = 4\nunit = "deg"\n'
        '[[spec]]\nname = "quadrature"\nfigure = "vco.quadrature_error_deg"\nmax = 3\nunit = "deg"\n')
    return tmp_path / "pipit", config


def test_tables_read_rows_figures_and_samples(tmp_path):
    folder, config = write_run(tmp_path)
    sheet, readme, misses = datasheet.tables(folder, config)
    assert "| RMS phase error over 16 states, from the fit | 0.23 | 0.23 | 0.27 | deg | ≤ 4 deg | top | vga_core |" in sheet
    assert "| Largest phase error of one state, from the fit | ≤ 4 deg" not in "\n".join(readme)
    assert any(line.startswith("| Largest phase error of one state, from the fit |  | 0.58 | 0.58 | 0.58 |") for line in readme)
    quadrature = [line for line in sheet if line.startswith("| VCO quadrature")]
    assert quadrature == ["| VCO quadrature error under mismatch, worst of 2 samples at tt | | | 3.50 | deg | ≤ 3 deg, missed | vco | none |"]
    assert misses == ["VCO quadrature error under mismatch, worst of 2 samples at tt: 3.50"]


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing input"):
        datasheet.tables(tmp_path, tmp_path / "none.toml")


def test_replace_needs_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- figures begin -->\nold\n<!-- figures end -->\ntail\n")
    datasheet.replace(page, "figures", "new")
    assert page.read_text() == "head\n<!-- figures begin -->\nnew\n<!-- figures end -->\ntail\n"
    with pytest.raises(datasheet.DatasheetError, match="no blocks markers"):
        datasheet.replace(page, "blocks", "new")
