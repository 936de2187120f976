import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, raw
from .bench import ROOT, BenchError, Runner, tuning
from .model import BOLTZMANN
from .phase_noise import NoiseError, device_noise, read_impedance, tank, temperature, write_curve

CELLS = ("bias", "vco_core", "vco_varactor", "vga_core", "dac", "dac_logic", "buffer", "pd_mixer")
MODELS = ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ",
          "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")
TANKS = {"I": ("ip", "in"), "Q": ("qp", "qn")}
NODES = ("ip", "in", "qp", "qn")

# IMPULSES
POINTS = 16
FIRST_S = 8e-9                  # the tune deck's frequency holds from 5 ns
SPACING_CYCLES = 20             # the I-Q phase and the amplitude settle within 2.5 ns of a kick
READ_AFTER_S = 2.6e-9
READ_GUARD_S = 0.1e-9
EDGE_S = 1e-12                  # rise and fall of the triangular pulse
CHARGE = 0.02                   # of q_max
LINEARITY_CHARGE = 0.04
LINEARITY_NODE = "ip"
LINEARITY_LIMIT = 0.05
HARMONICS = 7
GRID = 256

# NOISE SOURCES
SHOT_PARTS = ("ic", "ib", "ibep", "iccp")   # VBIC parts that follow the junction currents
FLICKER_PREFIX = "1overf"
SAVE_SHARE = 1e-3               # BJTs below this share of the noise keep alpha = 1
SWING_WINDOW_S = (6e-9, 13.5e-9)
OFFSETS_HZ = np.logspace(4, 8, 41)
REPORT_OFFSET_HZ = 1e6
JOBS = 3
CURVE = "isf_curve.csv"
GAMMA_TABLE = "isf_gamma.csv"
SCHEMATICS = "schematics from build/xschem, vga_core without its layout's wiring"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class IsfError(Exception):
    pass


# RUN SET-UP
def header(models=None):
    """The typical corner's header, written as signoff writes it."""
    models = models or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = ["* tt"] + [f".lib {models}/{name}" for name in MODELS]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 method=gear reltol=1e-4", ".temp 27",
              ".param vdd=2.5", ".param vlogic=1.2"]
    return "\n".join(lines) + "\n"


def schematic_cells():
    parts = [f"* The cells of the ISF estimate: {SCHEMATICS}"]
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            raise IsfError(f"no netlist at {path}: run make all first")
        parts += [f"* {cell}", path.read_text()]
    return "\n".join(parts) + "\n"


def runner_in(folder):
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    return Runner()


def run_all(jobs, workers=JOBS):
    """Run (runner, bench, name, params) jobs, at most workers at once, and return their logs."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(runner.run, bench, name, **params) for runner, bench, name, params in jobs]
        return [future.result() for future in futures]


# SCHEDULE
def schedule(hertz, points=POINTS):
    """Start times of the impulses, one a point of the cycle, SPACING_CYCLES apart, and the run's end."""
    period = 1 / hertz
    starts = FIRST_S + np.arange(points) * (SPACING_CYCLES + 1 / points) * period
    return starts, float(starts[-1] + SPACING_CYCLES * period)


def stimulus(node, starts, charge):
    """A triangular current pulse of the given charge into node at each start, from ground."""
    peak = charge / EDGE_S
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + EDGE_S:.6e} {peak:.6e}", f"{start + 2 * EDGE_S:.6e} 0"]
    return f"Iisf 0 {node} pwl({' '.join(points)})\n"


def saves(devices):
    names = [f"v({node})" for node in NODES] + [f"@{device}[ic]" for device in devices]
    return "".join(f".save {name}\n" for name in names)


# PHASE
def crossings(time, signal):
    """Rising zero crossings, interpolated."""
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])


def cycle_phase(edges, at):
    """Phase in the cycle (rad, 0 at a rising crossing of the reference) at each time in at."""
    at = np.atleast_1d(at)
    index = np.searchsorted(edges, at, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(edges) - 1):
        raise IsfError("a time lies outside the reference's crossings")
    return 2 * np.pi * (at - edges[index]) / (edges[index + 1] - edges[index])


def phase_shifts(reference, perturbed, hertz, starts, stop):
    """Phase step (rad, an advance positive) that each impulse leaves, from the rising crossings of
    the perturbed run against the reference's, averaged in a window before the next impulse."""
    if len(reference) < 2 or len(perturbed) < 2:
        raise IsfError("too few crossings to compare")
    nearest = np.clip(np.searchsorted(perturbed, reference), 1, len(perturbed) - 1)
    nearest -= (reference - perturbed[nearest - 1]) < (perturbed[nearest] - reference)
    lead = 2 * np.pi * hertz * (reference - perturbed[nearest])
    if np.any(np.abs(reference - perturbed[nearest]) > 0.25 / hertz):
        raise IsfError("a perturbed crossing lies more than a quarter cycle from the reference's")
    ends = list(starts[1:]) + [stop]
    levels = [0.0]
    for start, end in zip(starts, ends):
        chosen = (reference >= start + READ_AFTER_S) & (reference <= end - READ_GUARD_S)
        if chosen.sum() < 2:
            raise IsfError(f"fewer than two crossings to read after the impulse at {start:.4g} s")
        levels.append(float(lead[chosen].mean()))
    before = reference < starts[0]
    if before.sum() and np.abs(lead[before]).max() > 1e-6:
        raise IsfError("the runs differ before the first impulse")
    return np.diff(levels)


# ISF
def fourier_fit(x, values, harmonics=HARMONICS):
    """Coefficients of a0 + sum(a_h cos hx + b_h sin hx), least squares."""
    if len(x) < 2 * harmonics + 1:
        raise IsfError(f"{len(x)} points cannot hold {harmonics} harmonics")
    basis = _basis(np.asarray(x), harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, float), rcond=None)
    return coefficients


def _basis(x, harmonics):
    columns = [np.ones_like(x)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * x), np.sin(order * x)]
    return np.column_stack(columns)


def evaluate(coefficients, x):
    return _basis(np.asarray(x), (len(coefficients) - 1) // 2) @ coefficients


def grid(points=GRID):
    return 2 * np.pi * np.arange(points) / points


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def tank_capacitance(hertz, impedance):
    """Parallel capacitance (F) and inductance (H) of a tank, from its admittance within 10 % of the peak."""
    peak = hertz[np.argmax(np.abs(impedance))]
    chosen = np.abs(hertz / peak - 1) <= 0.1
    if chosen.sum() < 4:
        raise IsfError("too few points about the tank's resonance")
    ratio = hertz[chosen] / peak
    susceptance = (1 / impedance[chosen]).imag
    (c_term, l_term), *_ = np.linalg.lstsq(np.column_stack([ratio, -1 / ratio]), susceptance, rcond=None)
    if c_term <= 0 or l_term <= 0:
        raise IsfError("the tank's admittance is not that of an LC tank")
    omega = 2 * np.pi * peak
    return float(c_term / omega), float(1 / (l_term * omega))


def alpha(time, current, edges, dc, points=GRID):
    """sqrt(Ic(x) / Ic_dc) on the grid, Ic(x) averaged over the cycles between the edges."""
    if not dc > 0:
        raise IsfError(f"the operating point's collector current is {dc:.3g} A")
    if len(edges) < 2:
        raise IsfError("no whole cycle to fold the collector current on")
    x = grid(points)
    cycles = [np.interp(edges[k] + (edges[k + 1] - edges[k]) * x / (2 * np.pi), time, current)
              for k in range(len(edges) - 1)]
    return np.sqrt(np.clip(np.mean(cycles, axis=0), 0, None) / dc)


# NOISE SOURCES
def noise_parts(vectors):
    """Density (A^2/Hz) of each noise part at the tank: a BJT's parts one by one, any other device whole."""
    gain, names, totals = device_noise(vectors)
    start = len("onoise_")
    parts = {}
    for total in totals:
        device = total[start:]
        inner = [name for name in names if name.startswith(total + "_")] if device.startswith("q.") else []
        for name in inner or [total]:
            part = name[len(total) + 1:] if name != total else ""
            parts[(device, part)] = (vectors[name] / gain) ** 2
    if not parts:
        raise IsfError("the noise run holds no device")
    return parts


def shot_like(device, part):
    return device.startswith("q.") and (part in SHOT_PARTS or part.startswith(FLICKER_PREFIX))


def active_noise(on, off, hertz, at_hz):
    """Each part's density at at_hz with the cores on, less what it gives with the cores off, which the
    tank's own loss already holds."""
    def at(density):
        return float(np.exp(np.interp(np.log(at_hz), np.log(hertz), np.log(np.maximum(density, 1e-60)))))
    if not hertz[0] <= at_hz <= hertz[-1]:
        raise IsfError(f"the noise sweep does not reach {at_hz:.4g} Hz")
    return {key: max(at(density) - (at(off[key]) if key in off else 0.0), 0.0) for key, density in on.items()}


def read_currents(log, devices):
    """Collector currents of the devices at the operating point, from ngspice's print of their @device[ic]."""
    found = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^@(\S+)\[ic\]\s*=\s*({NUMBER})\s*$", log)}
    missing = [device for device in devices if device not in found]
    if missing:
        raise IsfError(f"the run printed no operating-point collector current for {', '.join(missing)}")
    return {device: found[device] for device in devices}


def phase_noise_dbc(offsets, terms, q_max):
    """L(df) in dBc/Hz from terms (white density A^2/Hz, Gamma_eff rms, Gamma_eff mean, density at
    each offset or None): the white part with Gamma_eff rms, and the noise near DC beyond the white
    level with Gamma_eff's mean, which is how flicker noise reaches the carrier."""
    offsets = np.asarray(offsets, float)
    total = np.zeros_like(offsets)
    for white, gamma_rms, gamma_mean, low in terms:
        total += white * gamma_rms ** 2
        if low is not None:
            total += gamma_mean ** 2 * np.clip(np.asarray(low) - white, 0, None)
    if not np.all(total > 0):
        raise IsfError("the summed noise is not positive")
    return 10 * np.log10(total / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2))


def swing(path, tank_nodes, window=SWING_WINDOW_S):
    vectors = raw.read(path)
    time = vectors["time"]
    signal = vectors[f"v({tank_nodes[0]})"] - vectors[f"v({tank_nodes[1]})"]
    hertz = measure.frequency(time, signal, *window)
    return measure.fit(time, signal, hertz, *window)[0]


# What the estimate leaves out:
# - Each device's transfer to the tank is .noise's at the DC operating point, where both pairs sit at
#   balance. Only the intensity of shot-like noise follows the cycle (alpha), so a pair's noise is
#   also counted while the pair is switched and its tail blocks it. That makes the figure pessimistic.
# - Base-resistance and coupling-resistor noise act through gm, which follows the collector current,
#   and are kept at alpha = 1. So are the MOS devices of the bias and loads.
# - Tail noise near 2 f0, which the switching pairs mix down, is missing because .noise cannot mix.
# - Only the differential noise current of each tank is taken. Common-mode noise at the tank nodes,
#   which the varactors could turn into phase, is not.
# - .noise gives magnitudes only. The parts of one BJT, and a device's currents into the two tanks,
#   are summed in power. The latter's correlation vanishes for ISFs in quadrature.
# - The tank's loss is 4kT/Rp from the loaded tank's impedance, and the devices' own noise with the
#   cores biased off is taken out of the sources to avoid counting it twice. Where the two differ
#   (cores_off_noise_over_tank_loss), pn_1mhz_own_loss_dbc gives the figure with the devices' own.
# - The Q tank's Rp is taken equal to the I tank's, whose impedance the loaded-tank bench reads.
# - Harmonics of the ISF above the seventh are not resolved by 16 points.
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pipit.isf")
    parser.add_argument("--out", default="build/isf", help="run folder")
    parser.add_argument("--cells", help="cells file to simulate, such as a sign-off run's cells.spice")
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header())
        cells = Path(args.cells).read_text() if args.cells else schematic_cells()
        (folder / "cells.spice").write_text(cells)
        os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                          SIGNOFF_CORNER="tt")
        temp_c = temperature(header())
        kelvin = temp_c + 273.15

        # TUNING
        searcher = runner_in(folder / "search")
        vtune, search_hz = tuning(searcher)
        swings = {name: swing(folder / "search" / "tune.raw", nodes) for name, nodes in TANKS.items()}

        # TANK AND NOISE
        # the cores-off noise run takes the tanks' own losses, which 4kT/Rp stands for
        tank_runner, on_runner, off_runner = (runner_in(folder / name) for name in ("tank", "noise_on", "noise_off"))
        run_all([(tank_runner, "pn_tank", "pn_tank", {"vtune_set": vtune}),
                 (on_runner, "isf_noise", "isf_noise", {"vtune_set": vtune, "cores": 1}),
                 (off_runner, "isf_noise", "isf_noise", {"vtune_set": vtune, "cores": 0})])
        hertz, impedance = read_impedance(folder / "tank" / "pn_tank_z.txt")
        peak_hz, rp_ohm, loaded_q = tank(hertz, impedance)
        capacitance, inductance = tank_capacitance(hertz, impedance)
        # q_max of the tank's half circuit: twice the differential capacitance at half the differential swing
        q_max = capacitance * swings["I"]
        tank_loss = 4 * BOLTZMANN * kelvin / rp_ohm

        noise = {}
        for name in ("i", "q"):
            on = raw.read(folder / "noise_on" / f"isf_noise_{name}.raw")
            off = raw.read(folder / "noise_off" / f"isf_noise_{name}.raw")
            parts_on, parts_off = noise_parts(on), noise_parts(off)
            noise[name.upper()] = {
                "white": active_noise(parts_on, parts_off, on["frequency"], search_hz),
                "low": {offset: active_noise(parts_on, parts_off, on["frequency"], offset) for offset in OFFSETS_HZ},
                "passive": sum(active_noise(parts_off, {}, off["frequency"], search_hz).values()),
            }
        total = sum(sum(tank_noise["white"].values()) for tank_noise in noise.values())
        devices = sorted({device for tank_noise in noise.values() for (device, part), density in tank_noise["white"].items()
                          if shot_like(device, part) and density >= SAVE_SHARE * total})

        # IMPULSES
        starts, stop = schedule(search_hz)
        charge = CHARGE * q_max
        runs = {"reference": (LINEARITY_NODE, 0.0)}
        runs.update({node: (node, charge) for node in NODES})
        runs["linearity"] = (LINEARITY_NODE, LINEARITY_CHARGE * q_max)
        jobs = []
        for name, (node, amount) in runs.items():
            runner = runner_in(folder / name)
            (runner.folder / "isf_lines.inc").write_text(stimulus(node, starts, amount) + saves(devices))
            jobs.append((runner, "isf", "isf", {"vtune_set": vtune, "stop": stop}))
        logs = dict(zip(runs, run_all(jobs)))
        currents_dc = read_currents(logs["reference"], devices)

        reference = raw.read(folder / "reference" / "isf.raw")
        time = reference["time"]
        edges = {name: crossings(time, reference[f"v({p})"] - reference[f"v({n})"]) for name, (p, n) in TANKS.items()}
        centres = starts + EDGE_S
        x = cycle_phase(edges["I"], centres)
        gammas, shifts = {}, {}
        for name, (node, amount) in runs.items():
            if name == "reference":
                continue
            vectors = raw.read(folder / name / "isf.raw")
            perturbed = crossings(vectors["time"], vectors["v(ip)"] - vectors["v(in)"])
            shifts[name] = phase_shifts(edges["I"], perturbed, search_hz, starts, stop)
            gammas[name] = shifts[name] * q_max / amount
        linearity = rms(gammas["linearity"] - gammas[LINEARITY_NODE]) / rms(gammas[LINEARITY_NODE])
        if linearity > LINEARITY_LIMIT:
            raise IsfError(f"doubling the charge moves Gamma by {100 * linearity:.1f} % RMS: the impulses are not small")

        # the phase also settles on the Q tank's crossings: a check that the step is common to both tanks
        check = raw.read(folder / "ip" / "isf.raw")
        shifts_q = phase_shifts(edges["Q"], crossings(check["time"], check["v(qp)"] - check["v(qn)"]), search_hz, starts, stop)
        tank_agreement = rms(shifts_q - shifts["ip"]) / rms(shifts["ip"])

        # EFFECTIVE ISF
        fine = grid()
        fits = {node: evaluate(fourier_fit(x, gammas[node]), fine) for node in NODES}
        differential = {name: fits[p] - fits[n] for name, (p, n) in TANKS.items()}
        # the reference's impulses carry no charge, so every cycle from 5 ns on is a settled one
        settled = edges["I"][edges["I"] >= FIRST_S - 3e-9]
        weights = {device: alpha(time, reference[f"i(@{device}[ic])"], settled, currents_dc[device]) for device in devices}
        terms, losses, table = [], [], {}
        for name, tank_noise in noise.items():
            gamma_rms, gamma_mean = rms(differential[name]), float(np.mean(differential[name]))
            losses.append((name, gamma_rms, gamma_mean))
            table[f"{name} tank loss, 4kT/Rp"] = [tank_loss, tank_loss * gamma_rms ** 2]
            for (device, part), density in tank_noise["white"].items():
                weight = weights.get(device, 1.0) if shot_like(device, part) else 1.0
                effective = weight * differential[name]
                low = np.array([tank_noise["low"][offset][(device, part)] for offset in OFFSETS_HZ])
                terms.append((density, rms(effective), float(np.mean(effective)), low))
                row = table.setdefault(f"{device[2:]} into the {name} tank", [0.0, 0.0])
                row[0] += density
                row[1] += density * rms(effective) ** 2
        loss_terms = [(tank_loss, gamma_rms, gamma_mean, None) for _, gamma_rms, gamma_mean in losses]
        levels = phase_noise_dbc(OFFSETS_HZ, terms + loss_terms, q_max)
        report = float(np.interp(np.log(REPORT_OFFSET_HZ), np.log(OFFSETS_HZ), levels))
        white_terms = [(white, gamma_rms, gamma_mean, None) for white, gamma_rms, gamma_mean, _ in terms + loss_terms]
        white = float(phase_noise_dbc([REPORT_OFFSET_HZ], white_terms, q_max)[0])
        # the same with the loss that the devices themselves give with the cores off, in place of 4kT/Rp
        own_terms = [(noise[name]["passive"], gamma_rms, gamma_mean, None) for name, gamma_rms, gamma_mean in losses]
        own_levels = phase_noise_dbc(OFFSETS_HZ, terms + own_terms, q_max)
        own_loss = float(np.interp(np.log(REPORT_OFFSET_HZ), np.log(OFFSETS_HZ), own_levels))
        write_curve(folder / CURVE, OFFSETS_HZ, levels,
                    note="python3 -m pipit.isf: an estimate from .noise and the impulse sensitivity function")
        rows = ["x_rad," + ",".join(f"gamma_{node}" for node in NODES) + ",gamma_linearity"]
        rows += [f"{x[k]:.5f}," + ",".join(f"{gammas[node][k]:.5f}" for node in NODES) + f",{gammas['linearity'][k]:.5f}"
                 for k in range(len(x))]
        (folder / GAMMA_TABLE).write_text("\n".join(rows) + "\n")
    except (BenchError, NoiseError, IsfError, measure.MeasureError, raw.RawError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = ["phase noise: an estimate from .noise at the DC operating point and the impulse sensitivity function "
             "from transient impulses, not a periodic noise analysis",
             f"cells: {args.cells or SCHEMATICS}"]
    weighted = sum(row[1] for row in table.values())
    for label, (density, share) in [item for item in sorted(table.items(), key=lambda item: -item[1][1]) if item[1][0] > 0][:10]:
        lines.append(f"source {label}: {1e12 * math.sqrt(density):.2f} pA/rtHz, Gamma_eff rms {math.sqrt(share / density):.4f}, "
                     f"{100 * share / weighted:.1f} % of the white phase noise")
    figures = {
        "vtune_v": vtune,
        "search_f_ghz": search_hz / 1e9,
        "swing_v": swings["I"],
        "swing_q_v": swings["Q"],
        "tank_c_pf": capacitance * 1e12,
        "tank_l_nh": inductance * 1e9,
        "tank_rp_ohm": rp_ohm,
        "loaded_q": loaded_q,
        "q_max_fc": q_max * 1e15,
        "charge_fc": charge * 1e15,
        **{f"gamma_rms_{node}": rms(fits[node]) for node in NODES},
        **{f"gamma_rms_{name.lower()}_tank": rms(differential[name]) for name in TANKS},
        **{f"gamma_mean_{name.lower()}_tank": float(np.mean(differential[name])) for name in TANKS},
        "linearity_error_pct": 100 * linearity,
        "q_tank_step_error_pct": 100 * tank_agreement,
        "tank_loss_pa_rthz": 1e12 * math.sqrt(tank_loss),
        **{f"cores_off_noise_over_tank_loss_{name.lower()}": noise[name]["passive"] / tank_loss for name in TANKS},
        "device_noise_pa_rthz": 1e12 * math.sqrt(total / len(TANKS)),
        "pn_1mhz_white_dbc": white,
        "pn_1mhz_own_loss_dbc": own_loss,
        "pn_1mhz_dbc": report,
    }
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines))
    (folder / "isf.log").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
