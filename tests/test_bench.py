import math

import pytest

from pipit import bench


def curve(low, high):
    """A varactor-like tuning curve from low to high over 0 to 2.5 V, steepest mid-range."""
    def frequency_at(vtune, step):
        return low + (high - low) * (0.5 + 0.5 * math.tanh((vtune - 1.3) / 0.9) / math.tanh(1.3 / 0.9))
    return frequency_at


@pytest.mark.parametrize("low, high", [(5.53e9, 6.03e9), (5.38e9, 5.94e9), (5.71e9, 6.14e9)])
def test_search_lands_within_tolerance(low, high):
    vtune, hertz = bench.search(curve(low, high))
    assert abs(hertz - 5.8e9) <= bench.TOLERANCE_HZ
    assert 0.0 <= vtune <= 2.5


@pytest.mark.parametrize("start", [0.3, 1.16, 1.57, 2.4])
def test_search_lands_from_any_start(start):
    vtune, hertz = bench.search(curve(5.38e9, 5.94e9), start)
    assert abs(hertz - 5.8e9) <= bench.TOLERANCE_HZ


def test_search_fails_when_5_8_ghz_is_out_of_range():
    with pytest.raises(bench.BenchError):
        bench.search(curve(5.9e9, 6.3e9))


def test_runner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Runner()


def test_crossings_needs_every_table(tmp_path, capsys):
    from pipit import crossings

    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text("| Row |\n|---|\n| a |\n")
    assert crossings.main(["first", str(folder)]) == 0
    assert "## first" in capsys.readouterr().out
    assert crossings.main(["first", str(folder), "second", str(tmp_path / "absent")]) == 1


def test_crossings_lists_printed_figures(tmp_path, capsys):
    from pipit import crossings

    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text("| Row |\n|---|\n| a |\n")
    (folder / "spec" / "vm" / "hot_low").mkdir(parents=True)
    (folder / "spec" / "vm" / "hot_low" / "run.log").write_text("phase_rms_deg = 2.831e-01\nnoise\n")
    assert crossings.main(["first", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "| vm | hot_low |" in out
    assert "| phase_rms_deg | 0.2831 |" in out
    assert "| amplitude_rms_db | not printed |" in out
    (folder / "spec" / "vm" / "cold_high").mkdir()
    assert crossings.main(["first", str(folder)]) == 1


def runner_in(folder, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return bench.Runner()


def test_simulate_returns_the_log(tmp_path, monkeypatch):
    runner = runner_in(tmp_path, monkeypatch)
    deck = "divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 1" in runner.simulate("divider", deck, timeout=60)


def test_simulate_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    runner = runner_in(tmp_path, monkeypatch)
    deck = "broken\nV1 a 0 2\nR1 a 0 nosuchmodel_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        runner.simulate("broken", deck, timeout=60)


def test_simulate_takes_the_callers_failure_pattern(tmp_path, monkeypatch):
    runner = runner_in(tmp_path, monkeypatch)
    deck = "note\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho Note: Transient op started\n.endc\n.end\n"
    runner.simulate("note", deck, timeout=60)
    with pytest.raises(bench.BenchError):
        runner.simulate("note", deck, timeout=60, failure=f"{bench.FAILURE}|transient op")


@pytest.mark.parametrize("argv", [
    ["top", "--first", "4e-8", "--dwell", "3e-9", "--settle", "1e-9", "--ramp", "1e-7"],
    ["selftest", "--first", "4e-8", "--dwell", "6e-9", "--settle", "3e-9", "--iref-rise", "1e-7"],
    ["ramp", "--ramp", "0"],
    ["ramp", "--iref-rise", "-1e-9"],
])
def test_rise_times_are_the_ramp_benchs_and_positive(argv):
    with pytest.raises(SystemExit):
        bench.main(argv)


def test_ramp_deck_takes_the_rise_times(tmp_path, monkeypatch):
    runner = runner_in(tmp_path, monkeypatch)
    decks = {}
    monkeypatch.setattr(runner, "simulate", lambda name, text: decks.setdefault(name, text))
    runner.run("ramp", "ramp", ramp=1e-7, iref_rise=1e-7)
    assert "\n.param ramp=1e-07\n" in decks["ramp"]
    assert "\n.param iref_rise=1e-07\n" in decks["ramp"]
    runner.run("ramp", "default")
    assert "\n.param ramp=10n\n" in decks["default"]
    assert "\n.param iref_rise=1n\n" in decks["default"]
