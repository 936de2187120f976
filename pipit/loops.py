import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bench import FAILURE, BenchError, Runner, expand, ROOT

SWEEP = "dec 20 1k 200g"
STEP_V = 5e-3  # small against V_T, large against the solver tolerance
TERMINALS = {"collector": 0, "base": 1, "emitter": 2, "drain": 0, "gate": 1, "source": 2}
MODELS = {"collector": "npn13g2", "base": "npn13g2", "emitter": "npn13g2",
          "drain": "sg13_lv_", "gate": "sg13_lv_", "source": "sg13_lv_"}


class LoopError(Exception):
    pass


@dataclass
class Loop:
    name: str
    cell: str
    path: str  # instance path of the cell from the top of benches/loops.sp
    node: str  # the net where the loop is cut, left on the driving side
    terminal: str  # device terminals moved off that net onto the probe
    match: dict = field(default_factory=dict)  # other terminals that pick the devices
    follower: bool = False


# LOOPS
LOOPS = [
    Loop("ref", "bias", "xbias", "iref", "base", {"emitter": "vref"}),
    Loop("mirror", "bias", "xbias", "dp", "gate"),
    Loop("vcas", "bias", "xbias", "dn", "gate"),
    Loop("vbq", "bias", "xbias", "vbq", "base", {"collector": "vbq"}),
    Loop("vvar", "bias", "xbias", "vvar", "emitter", {"base": "iref"}, follower=True),
    Loop("dac", "dac", "xvm.xdac_i", "iref", "gate"),
    Loop("pd_mirror", "pd_mixer", "xpd.xi", "mirror_gate", "gate"),
    Loop("pd_tail", "pd_mixer", "xpd.xi", "tail_bias", "gate"),
    Loop("buffer", "buffer", "xbuf", "lop", "emitter", {"base": "base_p"}, follower=True),
    # the LO low-pass closes a positive loop through C3 around the follower, so it is cut at the base
    Loop("buffer_feedback", "buffer", "xbuf", "base_p", "base", {"emitter": "lop"}),
    Loop("vb_vco", "bias", "xbias", "vb_vco", "emitter", {"base": "iref"}, follower=True),
    Loop("vb_buf", "bias", "xbias", "vb_buf", "emitter", {"base": "iref"}, follower=True),
    Loop("vb_pd", "bias", "xbias", "vb_pd", "emitter", {"base": "iref"}, follower=True),
]


# LOOP GAIN AND MARGINS
def loop_gain(v_return, v_forward, i_probe):
    """Return ratio from Middlebrook's double injection (Tian et al., "Striving for small-signal
    stability", 2001).

    From the voltage run (probe source of 1 V, + on the returning side): v_return and v_forward on
    either side of it. From the current run (1 A into the forward side): i_probe, the current through
    the probe source from the returning side. Tv = -v_return/v_forward, Ti = i_return/i_forward and
    T = (Tv Ti - 1)/(Tv + Ti + 2), written without dividing by either side alone."""
    a, b, c = (np.asarray(x, dtype=complex) for x in (v_return, v_forward, i_probe))
    numerator = a * c - b * (1 + c)
    denominator = 2 * b * (1 + c) - a * (1 + c) - b * c
    if np.any(denominator == 0):
        raise LoopError("the double injection is singular")
    return numerator / denominator


def minor_loop_gain(v_return, v_forward):
    """Middlebrook's voltage injection alone: Z_return / Z_forward. A follower closes its loop inside
    the transistor, so the double injection at any of its terminals gives zero, and the stability of
    the node is that of its load against the follower's output impedance."""
    return -np.asarray(v_return, dtype=complex) / np.asarray(v_forward, dtype=complex)


def margins(frequency, gain):
    """Phase margin (deg) and gain margin (dB) of a loop gain T, where T = -1 is the oscillation point.

    The phase is unwrapped from the lowest frequency, where it lies within (-270, 90] deg. The phase
    margin is 180 + phase at every unity crossing, and the least one is taken. The gain margin is
    -20 log|T| at every crossing of the negative real axis, and the least one is taken. Where the
    phase never reaches -180 deg in the sweep, it is read at the top of the sweep: no crossing lies
    below it, and with |T| falling the margin is at least that. Where |T| < 1 across the whole
    sweep, no phase shift can reach -1, and the phase margin is 180 deg."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 10 or gain.shape != frequency.shape:
        raise LoopError(f"{frequency.size} frequencies and {gain.size} loop gains")
    if not np.all(np.isfinite(gain)) or not np.all(np.diff(frequency) > 0):
        raise LoopError("the loop gain holds a non-finite value or the sweep is not rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is exactly zero somewhere")
    if magnitude[-1] >= 1:
        raise LoopError(f"|T| = {magnitude[-1]:.3g} at the top of the sweep, {frequency[-1]:.3g} Hz")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the lowest frequency's phase within (-270, 90] deg, so that positive feedback starts at -180
    phase += (90 - (90 - phase[0]) % 360) - phase[0]

    crossings = []
    for k in np.flatnonzero(np.diff(np.sign(level)) != 0):
        share = level[k] / (level[k] - level[k + 1])
        crossings.append((frequency[k] * (frequency[k + 1] / frequency[k]) ** share,
                          phase[k] + share * (phase[k + 1] - phase[k])))
    if crossings:
        unity_hz, phase_at = min(crossings, key=lambda crossing: 180 + crossing[1])
        phase_margin = 180 + phase_at
    else:
        unity_hz, phase_margin = 0.0, 180.0

    # the phase at which T lies on the negative real axis
    turns = (phase + 180) / 360
    candidates = []
    for k in np.flatnonzero(np.floor(turns[1:]) != np.floor(turns[:-1])):
        edge = np.ceil(min(turns[k], turns[k + 1]))
        share = (edge - turns[k]) / (turns[k + 1] - turns[k])
        candidates.append((frequency[k] * (frequency[k + 1] / frequency[k]) ** share,
                           -(level[k] + share * (level[k + 1] - level[k]))))
    # a loop that starts within 1 deg of -180 (positive feedback at DC) crosses the axis at DC
    if abs(phase[0] + 180) < 1:
        candidates.append((frequency[0], -level[0]))
    if candidates:
        phase_hz, gain_margin = min(candidates, key=lambda candidate: candidate[1])
        reached = True
    else:
        phase_hz, gain_margin = frequency[-1], -level[-1]
        reached = False
    return {"phase_margin_deg": float(phase_margin), "gain_margin_db": float(gain_margin),
            "unity_hz": float(unity_hz), "phase_hz": float(phase_hz), "phase_reached": reached}


def overshoot(time, voltage, start):
    """Overshoot in % of a step response that begins at start, against its final value."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 20 or voltage.shape != time.shape or not np.all(np.isfinite(voltage)):
        raise LoopError("the step response is short or holds a non-finite value")
    if not time[0] < start < time[-1]:
        raise LoopError("the step lies outside the run")
    before = voltage[time < start]
    tail = voltage[time >= time[-1] - 0.1 * (time[-1] - start)]
    initial, final = before[-1], np.mean(tail)
    step = final - initial
    if abs(step) < 1e-5 or np.ptp(before) > 0.05 * abs(step):
        raise LoopError(f"the node moved {np.ptp(before):.3g} V before the step, which moved it {step:.3g} V")
    if np.ptp(tail) > 0.05 * abs(step):
        raise LoopError(f"the step response has not settled: {np.ptp(tail):.3g} V in its last tenth")
    excess = np.max(np.sign(step) * (voltage[time >= start] - final))
    return float(max(excess, 0.0) / abs(step) * 100)


# DATA FILES
def read_columns(path, vectors):
    """Rows of an ngspice wrdata file of complex vectors: frequency, then each vector as complex."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    rows = []
    for line in lines:
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise LoopError(f"{path}: cannot read the line {line.strip()[:60]!r}") from None
    width = 3 * vectors
    if len(rows) < 10 or any(len(row) != width for row in rows):
        raise LoopError(f"{path}: expected rows of {width} numbers, found {len(rows)} rows")
    table = np.array(rows)
    frequency = table[:, 0]
    values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    return frequency, values


def read_transient(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 20 or table.shape[1] != 2:
        raise LoopError(f"{path}: expected rows of time and voltage, found shape {table.shape}")
    return table[:, 0], table[:, 1]


# PROBE IN THE CELL'S COPY
def _subcircuit(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    return match


def _logical_lines(block):
    lines = []
    for line in block.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe(name, node, forward, step=None):
    """Probe lines: the voltage source holds the returning side (node) above the forward side, and the
    current source drives the forward side. step = (amplitude, delay, edge) adds a current step."""
    source = f" pulse(0 {step[0]:.4g} {step[1]:.4g} {step[2]:.4g} {step[2]:.4g} 1 2)" if step else ""
    return [f"vloop_{name} {node} {forward} dc 0 ac 0", f"iloop_{name} 0 {forward} dc 0 ac 0{source}"]


def instrument(text, loop, step=None):
    """The cells with the loop's probe cut into its cell: the chosen device terminals move from the
    loop's net onto a net of their own, with a zero voltage source and a zero current source there."""
    found = _subcircuit(text, loop.cell)
    forward = f"loop_{loop.name}"
    position = TERMINALS[loop.terminal]
    lines, moved = [], []
    for line in _logical_lines(found[0]):
        words = line.split()
        if words and words[0][0].lower() == "x" and not line.lstrip().startswith("*"):
            model = next(k for k in range(len(words) - 1, 0, -1) if "=" not in words[k])
            nodes = words[1:model]
            picked = (words[model].lower().startswith(MODELS[loop.terminal])
                      and len(nodes) > position and nodes[position] == loop.node
                      and all(len(nodes) > TERMINALS[key] and nodes[TERMINALS[key]] == net
                              for key, net in loop.match.items()))
            if picked:
                words[1 + position] = forward
                moved.append(words[0])
                line = " ".join(words)
        if re.match(r"(?i)^\.ends\b", line):
            lines.extend(probe(loop.name, loop.node, forward, step))
        lines.append(line)
    if not moved:
        raise LoopError(f"no device in {loop.cell} has its {loop.terminal} on {loop.node}")
    if loop.follower and len(moved) != 1:
        raise LoopError(f"{loop.name}: a follower loop takes one device, found {', '.join(moved)}")
    return text[:found.start()] + "\n".join(lines) + text[found.end():], moved


# SIMULATION
class LoopBench:
    def __init__(self, runner):
        self.runner = runner
        self.cells = runner.cells.read_text()
        lines = (ROOT / "benches" / "loops.sp").read_text().split("\n")
        self.title, self.body = lines[0], expand("\n".join(lines[1:]))

    def _vectors(self, loop):
        return f"v({loop.path}.loop_{loop.name})", f"i(v.{loop.path}.vloop_{loop.name})"

    def _run(self, name, cells, control):
        (self.runner.folder / f"{name}_cells.spice").write_text(cells)
        deck = (f"{self.title}\n.include {self.runner.header}\n.include {name}_cells.spice\n{self.body}\n"
                f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
        # a loop run must take its operating point from the DC solver, not the transient fallback
        return self.runner.simulate(name, deck, timeout=600, failure=f"{FAILURE}|transient op")

    def small_signal(self, loop):
        cells, moved = instrument(self.cells, loop)
        forward, current = self._vectors(loop)
        source = f"@v.{loop.path}.vloop_{loop.name}[acmag]"
        sink = f"@i.{loop.path}.iloop_{loop.name}[acmag]"
        control = "\n".join([
            "op",
            f"let bias_v = {forward}",
            "echo operating_point $&bias_v",
            f"alter {source} = 1",
            f"ac {SWEEP}",
            f"wrdata {loop.name}_voltage.txt {forward} {current}",
            f"alter {source} = 0",
            f"alter {sink} = 1",
            f"ac {SWEEP}",
            f"wrdata {loop.name}_current.txt {forward} {current}",
        ])
        log = self._run(f"{loop.name}_ac", cells, control)
        match = re.search(r"(?m)^operating_point (\S+)", log)
        if not match:
            raise LoopError(f"{loop.name}_ac.log has no operating point")
        frequency, (v_forward, _) = read_columns(self.runner.folder / f"{loop.name}_voltage.txt", 2)
        frequency_i, (z_closed, i_probe) = read_columns(self.runner.folder / f"{loop.name}_current.txt", 2)
        # the probe source holds the returning side 1 V above the forward side
        v_return = v_forward + 1
        if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
            raise LoopError(f"{loop.name}: the two sweeps differ")
        if loop.follower:
            gain = minor_loop_gain(v_return, v_forward)
        else:
            gain = loop_gain(v_return, v_forward, i_probe)
        return frequency, gain, z_closed, float(match[1]), moved

    def step_response(self, loop, frequency, z_closed):
        """A current step into the closed loop's node, sized for STEP_V. Its edge is timed from the
        corner where the node's closed-loop impedance falls by 3 dB, and the run lasts until the
        slowest part of that impedance, where it first moves by 5 % or 5 deg, has settled."""
        level = np.abs(z_closed)
        below = np.flatnonzero(level < level[0] / np.sqrt(2))
        moved = np.flatnonzero((np.abs(level / level[0] - 1) > 0.05)
                               | (np.abs(np.angle(z_closed / z_closed[0], deg=True)) > 5))
        if not below.size or not moved.size:
            raise LoopError(f"{loop.name}: the node's impedance does not fall within the sweep")
        fast = 1 / (2 * np.pi * frequency[below[0]])
        slow = 1 / (2 * np.pi * frequency[moved[0]])
        start = 3 * fast
        stop = start + 10 * max(slow, fast)
        cells, _ = instrument(self.cells, loop, (STEP_V / level[0], start, fast / 10))
        # The solver picks its own steps below stop/150: fine ones on the edge and through any
        # ringing, coarse ones through slow tails. The varactors take about 20 Newton iterations a
        # time point at coarse steps, so the point count is what sets the run time.
        control = "\n".join([
            f"tran {stop / 150:.4g} {stop:.4g} 0 {stop / 150:.4g}",
            f"wrdata {loop.name}_step.txt {self._vectors(loop)[0]}",
        ])
        self._run(f"{loop.name}_tran", cells, control)
        time, voltage = read_transient(self.runner.folder / f"{loop.name}_step.txt")
        return overshoot(time, voltage, start)


def main(argv=None):
    names = [loop.name for loop in LOOPS]
    chosen = argv if argv else names
    unknown = sorted(set(chosen) - set(names))
    if unknown:
        print(f"error: no loop named {', '.join(unknown)}", file=sys.stderr)
        return 2
    status = 0
    try:
        bench = LoopBench(Runner())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for loop in [loop for loop in LOOPS if loop.name in chosen]:
        try:
            frequency, gain, z_closed, bias, moved = bench.small_signal(loop)
            result = margins(frequency, gain)
            result["overshoot_pct"] = bench.step_response(loop, frequency, z_closed)
        except (BenchError, LoopError, subprocess.TimeoutExpired) as error:
            print(f"error: {loop.name}: {error}", file=sys.stderr)
            status = 1
            continue
        unity = f"{result['unity_hz'] / 1e6:.4g} MHz" if result["unity_hz"] else "none, |T| < 1 throughout"
        where = "at" if result["phase_reached"] else "no -180 deg crossing, read at"
        devices = ", ".join(moved) if len(moved) <= 4 else f"{len(moved)} devices"
        print(f"{loop.name}: cut at {loop.path}.{loop.node} ({bias:.4f} V), {loop.terminal} of {devices}; "
              f"unity gain {unity}; gain margin {where} {result['phase_hz'] / 1e6:.4g} MHz")
        print(f"{loop.name}_phase_margin_deg = {result['phase_margin_deg']:.2f}")
        print(f"{loop.name}_gain_margin_db = {result['gain_margin_db']:.2f}")
        print(f"{loop.name}_overshoot_pct = {result['overshoot_pct']:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
