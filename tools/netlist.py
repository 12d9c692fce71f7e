# ==========================================================================
# netlist.py  MOSFETs of a SPICE subcircuit by terminal nets
# ==========================================================================
"""MOSFETs of one subcircuit, read from a schematic or an extracted netlist.

Extraction renumbers devices but keeps net names, so a bench that needs to
know what a device does reads it from the nets at its terminals.
"""

import re
from dataclasses import dataclass
from pathlib import Path

MOSFET_MODEL = re.compile(r"(nfet|pfet|nmos|pmos)", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SEPARATORS = ("/", ".", "_")


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def channel(self):
        return (self.drain, self.source)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def subckt_mosfets(text, subckt):
    """MOSFETs of the named subcircuit, in file order, names and nets in lower case.

    A device is an M element, or an X instance whose subcircuit name is a
    kit FET. Raises ValueError when the subcircuit is absent or empty.
    """
    wanted = subckt.lower()
    devices = []
    inside = False
    found = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == wanted
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if keyword.startswith("m") and len(nodes) >= 5:
            devices.append(Mosfet(keyword, *nodes[:4], nodes[4]))
        elif keyword.startswith("x") and len(nodes) >= 5 and MOSFET_MODEL.search(nodes[-1]):
            devices.append(Mosfet(keyword, *nodes[:4], nodes[-1]))
    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    if not devices:
        raise ValueError(f"subcircuit {subckt} holds no MOSFET")
    return devices


def net_is(net, label):
    """True when a net is the labelled one, alone or behind a hierarchy prefix."""
    net = net.lower()
    label = label.lower()
    return net == label or any(net.endswith(separator + label) for separator in SEPARATORS)


def on_any(net, labels):
    return any(net_is(net, label) for label in labels)


def flattened(path):
    """Lines of a project file with its relative includes written in place, recursively."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        target = match.group(1).strip("'\"") if match else ""
        if match and not target.startswith("/"):
            lines += flattened((path.parent / target).resolve())
        else:
            lines.append(line)
    return lines
