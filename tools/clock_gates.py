# ==========================================================================
# clock_gates.py  gates on each clock net, counted through a netlist
# ==========================================================================
"""Gates that named nets drive, counted through every subcircuit below a top.

A kit MOSFET counts by model, width and length, m times. A standard cell
counts by cell and input pin. Resistors, capacitors and sources are not
gates and are passed over.
"""

import re
from collections import Counter

from netlist import logical_lines

KIT_FET = re.compile(r"sky130_fd_pr__[np]fet\w*$")
KIT_PASSIVE = re.compile(r"sky130_fd_pr__(res|cap)\w*$")
KIT_CELL = re.compile(r"sky130_fd_sc_\w+?__(inv|buf|nand2|nor2)_\d+$")
CELL_INPUTS = {"inv": 1, "buf": 1, "nand2": 2, "nor2": 2}
CELL_POWER_PINS = 4


def subcircuits(text):
    """Subcircuit name -> (ports, instance lines), names in lower case; the first definition counts."""
    cells = {}
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line}")
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = [] if name in cells else cells.setdefault(name, (ports, []))[1]
        elif keyword == ".ends":
            body = None
        elif body is not None and keyword.startswith("x"):
            body.append(line)
        elif body is not None and keyword.startswith("m"):
            raise ValueError(f"MOSFET element outside the kit's subcircuits: {line}")
    return cells


def _parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    return values


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"unreadable value {text!r} in: {line}") from None


def gate_counts(text, top, nets):
    """Counter for each of nets (names in top) of the gates on it.

    Keys are (model, w, l) for a MOSFET and (cell, pin index) for a
    standard-cell input. Raises ValueError for a missing top, an instance of
    an unknown subcircuit, a port count that does not match, a MOSFET without
    its size, or an unreadable multiplier.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top}")
    wanted = {net.lower() for net in nets}
    counts = {net.lower(): Counter() for net in nets}

    def walk(name, mapping, multiplier, depth):
        if depth > 50:
            raise ValueError(f"subcircuit {name} nests too deep")
        for line in cells[name][1]:
            words = line.split()
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"instance without nodes: {line}")
            model, pins = nodes[-1], [mapping.get(node, None) for node in nodes[:-1]]
            parameters = _parameters(words[1:])
            copies = multiplier * _number(parameters.get("m", "1"), line)
            if KIT_FET.match(model):
                if len(pins) != 4:
                    raise ValueError(f"MOSFET without four terminals: {line}")
                if "w" not in parameters or "l" not in parameters:
                    raise ValueError(f"MOSFET without w and l: {line}")
                if pins[1] in wanted:
                    key = (model, _number(parameters["w"], line), _number(parameters["l"], line))
                    counts[pins[1]][key] += copies
            elif KIT_CELL.match(model):
                inputs = CELL_INPUTS[KIT_CELL.match(model).group(1)]
                if len(pins) != inputs + CELL_POWER_PINS + 1:
                    raise ValueError(f"cell with {len(pins)} pins: {line}")
                for index, pin in enumerate(pins[:inputs]):
                    if pin in wanted:
                        counts[pin][(model, index)] += copies
            elif KIT_PASSIVE.match(model):
                continue
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(pins):
                    raise ValueError(f"{len(pins)} nodes on {model} of {len(ports)} ports: {line}")
                inner = {port: pin for port, pin in zip(ports, pins) if pin is not None}
                walk(model, inner, copies, depth + 1)
            else:
                raise ValueError(f"unknown subcircuit {model}: {line}")

    top_cell = top.lower()
    mapping = {net: net for net in cells[top_cell][0]}
    for line in cells[top_cell][1]:
        mapping.update({node.lower(): node.lower() for node in line.split()[1:] if "=" not in node})
    walk(top_cell, mapping, 1, 0)
    return counts
