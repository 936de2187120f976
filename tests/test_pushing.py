import pytest

from pipit import pushing


class FakeRunner:
    """A VCO on a 1 GHz/V tuning curve, pushed by the supply at the given slope."""

    def __init__(self, slope_hz_v):
        self.slope = slope_hz_v
        self.calls = []

    def run(self, bench, name, vtune_set, supply_step=0.0):
        self.calls.append((name, supply_step))
        hertz = 5.8e9 + 1e9 * (vtune_set - 1.3) + self.slope * supply_step
        return f"f_ghz = {hertz / 1e9:.9e}\n"


@pytest.mark.parametrize("slope", [-543e6, -6.9e6, 20e6])
def test_pushing_reads_the_slope(monkeypatch, capsys, slope):
    runner = FakeRunner(slope)
    monkeypatch.setattr(pushing, "Runner", lambda: runner)
    assert pushing.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["pushing_mhz_v"]) == pytest.approx(slope / 1e6, abs=0.01)
    assert float(figures["pushing_abs_mhz_v"]) == pytest.approx(abs(slope) / 1e6, abs=0.01)
    assert {step for name, step in runner.calls if name.startswith("tune_supply")} == {-0.05, 0.05}


def test_pushing_fails_without_a_frequency(monkeypatch):
    class Silent(FakeRunner):
        def run(self, bench, name, vtune_set, supply_step=0.0):
            return "no figure\n"

    monkeypatch.setattr(pushing, "Runner", lambda: Silent(0.0))
    assert pushing.main() == 1
