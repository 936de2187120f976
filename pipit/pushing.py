import sys
from concurrent.futures import ThreadPoolExecutor

from .bench import BenchError, Runner, frequency, tuning

STEP_V = 0.05


def main():
    try:
        runner = Runner()
        vtune, hertz = tuning(runner)

        # SUPPLY STEPS
        # both runs start from the same kick and noise seed as the search, so only vdd differs
        steps = {"low": -STEP_V, "high": STEP_V}
        with ThreadPoolExecutor(len(steps)) as pool:
            runs = {name: pool.submit(frequency, runner, vtune, f"supply_{name}", supply_step=step)
                    for name, step in steps.items()}
            low, high = (runs[name].result() for name in steps)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    pushing = (high - low) / (2 * STEP_V)
    figures = {
        "vtune_v": vtune,
        "search_f_ghz": hertz / 1e9,
        "f_supply_low_ghz": low / 1e9,
        "f_supply_high_ghz": high / 1e9,
        "pushing_mhz_v": pushing / 1e6,
        "pushing_abs_mhz_v": abs(pushing) / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
