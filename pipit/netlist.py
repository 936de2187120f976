import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GROUND = {"0", "gnd"}
NPN = {"npn13g2"}
LV_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class NetlistError(Exception):
    pass


def _lines(path, seen=(), root=None):
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"no netlist at {path}")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    joined = []
    for raw in path.read_text(errors="replace").split("\n"):
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    for line in joined:
        match = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
        if not match:
            yield re.sub(r"\s;.*|\s\$\s.*", "", line)
            continue
        name = match[1].replace("$ROOT", str(root)) if root else match[1]
        other = Path(os.path.expandvars(name))
        other = other if other.is_absolute() else path.parent / other
        if str(other).startswith(kit) or other in seen or other.parent.name == "saves":
            continue
        yield from _lines(other, (*seen, path), root)


def _instance(words):
    """Nodes and subcircuit name of an X line."""
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return plain[:-1], plain[-1].lower()


def devices(path, kinds=NPN | LV_MOS, root=ROOT, cells=()):
    """(instance path, model, terminal nodes) of every kit device of these kinds under the deck's top level.

    root stands for $ROOT in the deck's includes, and cells are more files of subcircuits."""
    subcircuits, top, current = {}, [], None
    for line in [line for cell in cells for line in _lines(cell)] + list(_lines(path, root=root)):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subcircuits[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif head == ".control":
            break
        elif head[0] == "x":
            (subcircuits[current][1] if current else top).append(words)
    found = []

    def walk(body, prefix, mapping):
        for words in body:
            nodes, name = _instance(words)
            nodes = [mapping.get(node.lower(), f"{prefix}{node.lower()}") for node in nodes]
            here = f"{prefix}{words[0].lower()}"
            if name in kinds:
                found.append((here, name, [("0" if node in GROUND else node) for node in nodes]))
            elif name in subcircuits:
                ports, inner = subcircuits[name]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{here}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
                local = {port.lower(): node for port, node in zip(ports, nodes)}
                local.update({node: "0" for node in GROUND})
                walk(inner, f"{here}.", local)

    walk(top, "", {node: "0" for node in GROUND})
    return found


def saves(deck, root, cells):
    """.save lines for every terminal of every npn13G2 and lv MOS, so that the raw file holds what the stress figures need."""
    nodes = sorted({node for _, _, terminals in devices(deck, root=root, cells=cells) for node in terminals[:4] if node != "0"})
    return "".join(f".save v({node})\n" for node in nodes)


if __name__ == "__main__":
    import sys

    deck, out = Path(sys.argv[1]), Path(sys.argv[2])
    root = ROOT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(saves(deck, root, sorted((root / "build" / "xschem").glob("*.spice"))))
