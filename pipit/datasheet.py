"""Figure tables of the datasheet and the README from a sign-off run's folders."""

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a row of the tables: a sign-off row by name, a bench figure, or the least of several rows
Line = namedtuple("Line", "text bench source digits unit signed limit", defaults=("", False, None))

LINES = [
    Line("Phase states within 11.25 deg and at least 0.3 V", "top", "row:function", 0),
    Line("RMS phase error over 16 states, from the fit", "top", "row:phase_rms", 2),
    Line("Largest phase error of one state, from the fit", "top", "figure:phase_max_deg", 2, "deg"),
    Line("RMS phase error over 16 states, from the zero crossings", "top", "row:zero_crossing_rms", 2),
    Line("Third harmonic at the LO port, worst state", "top", "row:lo_hd3", 1),
    Line("RMS amplitude error over 16 states", "top", "row:amplitude_rms", 3),
    Line("Smallest LO-port amplitude, peak differential", "top", "figure:lo_min_v", 3, "V", limit="≥ 0.3 V (in every state of the states row)"),
    Line("VCO frequency through the states, after the tuning search", "top", "row:top_frequency", 3),
    Line("Tuning voltage for 5.8 GHz", "top", "figure:vtune_v", 2, "V"),
    Line("Lowest VCO frequency, vtune 0 V", "vco", "row:tune_low", 3),
    Line("Lowest VCO frequency, 2 % margin", "vco", "row:tune_low_margin", 3),
    Line("Highest VCO frequency, vtune 2.5 V", "vco", "row:tune_high", 3),
    Line("Highest VCO frequency, 2 % margin", "vco", "row:tune_high_margin", 3),
    Line("VCO quadrature error under mismatch", "vco", "row:quadrature", 2),
    Line("VCO quadrature error without mismatch, I and Q wiring loads", "vco", "row:quadrature_nominal", 2),
    Line("VCO start-up from the supply ramp, Q lagging I", "vco_start", "row:startup", 1),
    Line("VCO supply pushing at 5.8 GHz, vdd ± 50 mV", "pushing", "figure:pushing_mhz_v", 2, "MHz/V", True,
         "magnitude ≤ 50 MHz/V (own row)"),
    Line("Phase noise at 1 MHz, Leeson estimate at 5.8 GHz", "phase_noise", "row:phase_noise", 1),
    Line("Self-test phase against transient phase, worst state", "selftest", "row:selftest", 2),
    Line("VCO frequency through the test sequence", "selftest", "row:selftest_frequency", 3),
    Line("Detector phase error alone at the circuit's drive", "pd", "row:pd_selftest", 2),
    Line("Vector modulator RMS phase error", "vm", "row:vm_phase", 2),
    Line("Vector modulator RMS amplitude error", "vm", "row:vm_amplitude", 2),
    Line("Emitter-node capacitance at 2f, e1", "emitter_node", "row:emitter_node_e1", 1),
    Line("Emitter-node capacitance at 2f, e2", "emitter_node", "row:emitter_node_e2", 1),
    Line("Largest npn13G2 V_CE, normal mode", "top", "row:vce", 2),
    Line("Largest npn13G2 V_CE, test mode entered and left", "selftest", "row:vce_selftest", 2),
    Line("Largest npn13G2 V_CE through a 10 ns supply ramp, iref up in 1 ns, at 2.625 V", "ramp", "row:vce_ramp_cold_high", 2),
    Line("Largest lv MOS terminal-to-terminal voltage, normal mode", "top", "row:lvmos", 2),
    Line("Largest lv MOS terminal-to-terminal voltage, test mode", "selftest", "row:lvmos_selftest", 2),
    Line("Detector bench V_CE", "pd", "row:pd_vce", 2),
    Line("Detector bench lv MOS voltage", "pd", "row:pd_lvmos", 2),
    Line("Normal-mode power, worst state", "top", "figure:power_mw", 1, "mW", limit="≤ 42 mW at tt"),
    Line("Least phase margin of the feedback loops", "loops", "least:_phase_margin", 1, "deg", limit="≥ 45 deg (own rows)"),
    Line("Least gain margin of the feedback loops", "loops", "least:_gain_margin", 1, "dB", limit="≥ 10 dB (own rows)"),
    Line("Model against transistors, RMS of per-state phase differences", "model", "row:model_agreement", 2),
    Line("Model's fitted MSB weight over the next bit's, I", "model", "row:model_msb_i", 3),
    Line("Model's fitted MSB weight over the next bit's, Q", "model", "row:model_msb_q", 3),
    Line("Predicted RMS phase error of the code table", "model", "row:model_phase_rms", 2),
    Line("Predicted RMS phase error, 99th percentile of 2000 parts", "model", "figure:mc_phase_rms_p99_deg", 2, "deg"),
    Line("Predicted RMS amplitude error, 99th percentile of 2000 parts", "model", "figure:mc_amplitude_rms_p99_db", 2, "dB"),
    Line("Logic bench failures against the code table", "logic", "row:logic_bench", 0),
    Line("Logic outputs unknown after reset", "logic", "row:logic_reset", 0),
    Line("Worst setup slack of pipit_ctrl, 5 % derate", "flow", "row:flow_setup", 2),
    Line("Worst hold slack of pipit_ctrl, 5 % derate", "flow", "row:flow_hold", 2),
]


class DatasheetError(Exception):
    pass


# CONFIGURATION
def spec_rows(config):
    """Rows of a configuration and its includes, by name."""
    path = Path(config)
    if not path.exists():
        raise DatasheetError(f"missing input {path}")
    data = tomllib.loads(path.read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(spec_rows(include))
    for row in data.get("spec", []):
        rows[row["name"]] = dict(row, own=include is not None)
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "max" in row:
        text = f"≤ {row['max']}{unit}"
    else:
        text = f"≥ {row['min']}{unit}"
    notes = []
    if row.get("corners") == ["tt"]:
        notes.append("at tt")
    if row.get("stretch"):
        notes.append("stretch")
    if row.get("own"):
        notes.append("own row")
    return text + (f" ({', '.join(notes)})" if notes else "")


def met(row, value):
    return not ("max" in row and value > row["max"] or "min" in row and value < row["min"])


# RUN FOLDER
def row_values(folder):
    """Values of every row by place (corner, or corner and sample), from values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"missing input {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable value {record['value']!r} of {record['row']}") from None
    return values


def bench_figures(folder, bench, corner):
    """Figures a bench printed at one corner (the last of each name)."""
    place = Path(folder) / "spec" / bench / corner
    logs = [place / name for name in ("command.log", "run.log") if (place / name).exists()]
    if not logs:
        raise DatasheetError(f"missing log in {place}")
    figures = {}
    for log in logs:
        for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log.read_text()):
            figures[name] = float(value)
    return figures


def extracted_cells(folder, bench):
    """Cells that a bench held as Magic's extraction, from the cells it ran."""
    places = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not places:
        return None
    return re.findall(r"(?im)^\*\s*(\S+), extracted", places[0].read_text())


def corner_of(where):
    return where.split()[0]


def line_values(line, folder, values):
    """{place: value} of one table line."""
    kind, name = line.source.split(":")
    if kind == "row":
        return values.get(name)
    if kind == "least":
        found = {}
        for row, places in values.items():
            if row.endswith(name):
                for where, value in places.items():
                    found[where] = min(value, found.get(where, value))
        return found or None
    found = {}
    for corner in CORNERS:
        if (Path(folder) / "spec" / line.bench / corner).is_dir():
            figures = bench_figures(folder, line.bench, corner)
            if name not in figures:
                raise DatasheetError(f"{line.bench} at {corner} printed no {name}")
            found[corner] = figures[name]
    return found or None


# TABLES
def number(value, line):
    text = f"{value:.{line.digits}f}"
    return f"+{text}" if line.signed and value > 0 else text


def worst(row, places):
    if row and "min" in row and "max" not in row:
        return min(places.values())
    return max(places.values())


def tables(folder, config):
    rows = spec_rows(config)
    values = row_values(folder)
    datasheet = ["| Parameter | Min | Typ | Max | Unit | Limit | Bench | Extracted |", "|---|---|---|---|---|---|---|---|"]
    readme = ["| Figure | Limit | tt | slow_cold | fast_hot | Bench | Extracted |", "|---|---|---|---|---|---|---|"]
    misses = []
    for line in LINES:
        places = line_values(line, folder, values)
        if places is None:
            continue
        kind, name = line.source.split(":")
        row = rows.get(name) if kind == "row" else None
        unit = row.get("unit", "") if row else line.unit
        limit = line.limit or (limit_text(row) if row else "")
        if row and not all(met(row, value) for value in places.values()):
            limit += ", missed"
        cells = extracted_cells(folder, line.bench)
        extracted = ", ".join(cells) if cells else ("none" if cells is not None else "")
        samples = {where: value for where, value in places.items() if "sample" in where}
        text = line.text
        if samples:
            text += f", worst of {len(samples)} samples at tt"
            bad = worst(row, samples)
            datasheet.append(f"| {text} | | | {number(bad, line)} | {unit} | {limit} | {line.bench} | {extracted} |")
            readme.append(f"| {text} | {limit} | {number(bad, line)} | | | {line.bench} | {extracted} |")
            if row and not met(row, bad):
                misses.append(f"{text}: {number(bad, line)}")
            continue
        corners = {corner_of(where): value for where, value in places.items() if corner_of(where) in CORNERS}
        if not corners:
            continue
        typical = corners.get("tt")
        cells_text = [number(corners[c], line) if c in corners else "" for c in CORNERS]
        datasheet.append(
            f"| {text} | {number(min(corners.values()), line)} | {'' if typical is None else number(typical, line)} | "
            f"{number(max(corners.values()), line)} | {unit} | {limit} | {line.bench} | {extracted} |")
        readme.append(f"| {text} | {limit} | {' | '.join(cells_text)} | {line.bench} | {extracted} |")
        if row and not all(met(row, value) for value in corners.values()):
            misses.append(f"{text}: {', '.join(cells_text)}")
    return datasheet, readme, misses


def block_table(signoff_folder, names):
    """Rows of the drawn blocks' own configurations and of the crossings."""
    lines = ["| Configuration | Row | Where | Value | Unit |", "|---|---|---|---|---|"]
    for name in names:
        path = Path(signoff_folder) / name / "spec" / "values.csv"
        if not path.exists():
            raise DatasheetError(f"missing input {path}")
        with path.open() as handle:
            for record in csv.DictReader(handle):
                lines.append(f"| {name} | {record['row']} | {record['where']} | {float(record['value']):.4g} | {record['unit']} |")
        report = Path(signoff_folder) / name / "report.json"
        if not report.exists():
            raise DatasheetError(f"missing input {report}")
        for key, value in json.loads(report.read_text())["figures"].items():
            for suffix, unit in (("wiring_fF", "fF"), ("area_um2", "um²")):
                if key.endswith(suffix):
                    lines.append(f"| {name} | {key} | layout | {value:.4g} | {unit} |")
    return lines


def replace(path, marker, body):
    """Put body between the marker's begin and end comments in a file."""
    text = Path(path).read_text()
    begin, end = f"<!-- {marker} begin -->", f"<!-- {marker} end -->"
    if begin not in text or end not in text:
        raise DatasheetError(f"{path} has no {marker} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(f"{head}{begin}\n{body}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="folder holding the sign-off runs (build/signoff)")
    parser.add_argument("--label", required=True, help="the run that made the folder, for the notes")
    parser.add_argument("--config", default="signoff/pipit.toml")
    parser.add_argument("--blocks", default="vga_core,vco_core,dac,vco_crossings")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        datasheet, readme, misses = tables(Path(args.signoff) / "pipit", args.config)
        blocks = block_table(args.signoff, args.blocks.split(","))
        note = (f"<!-- generated by python3 -m pipit.datasheet from {args.label}; edit pipit/datasheet.py, "
                f"not this table -->\nFrom {args.label}.\n")
        replace(args.datasheet, "figures", note + "\n" + "\n".join(datasheet))
        replace(args.readme, "figures", note + "\n" + "\n".join(readme))
        replace(args.readme, "blocks", note + "\n" + "\n".join(blocks))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
