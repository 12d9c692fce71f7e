# ==========================================================================
# fingers.py  parallel MOSFET fingers merged into one instance
# ==========================================================================
"""Parallel fingers of the kit's FETs merged into one instance with m.

Fingers merge when they share the model, the gate, the body, the drain and
source pair in either order and every parameter but ad, as, pd, ps and m.
The junction areas and perimeters are summed on each net and divided by
the new m, so every net keeps its own. A FET with all four terminals on
one net is dropped. The merge is exact with capacitance-only extraction,
but merged fingers take one mismatch draw.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SYMBOL = re.compile(r"[a-z_]\w*", re.IGNORECASE)
KEY = re.compile(r"[a-z_]\w*", re.IGNORECASE)
TOKEN = re.compile(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------


def number(text):
    """Value of a SPICE number with its scale suffix, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def value_of(text):
    """A parameter value: a float, or the text of an expression or name."""
    found = number(text)
    if found is not None:
        return found
    if text[0] in "{'" or SYMBOL.fullmatch(text):
        return text
    raise NetlistError(f"unreadable value {text!r}")


def canonical(value):
    """A value to compare, so that 0.65 and 650000u are one width."""
    return float(f"{value:.12g}") if isinstance(value, float) else value.lower()


@dataclass
class Fet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: list                    # (key, text) in line order
    values: dict = field(default_factory=dict)

    @property
    def m(self):
        return self.values.get("m", 1.0)

    def net(self, terminal):
        return getattr(self, terminal).lower()

    def is_dummy(self):
        return len({self.net(terminal) for terminal in ("drain", "gate", "source", "body")}) == 1

    def group(self):
        """What parallel fingers share, or None for a device that must stay alone."""
        junction = {key: self.values[key] for key in JUNCTION if key in self.values}
        if not all(isinstance(value, float) for value in list(junction.values()) + [self.m]):
            return None
        if any((key in junction) != (SWAPPED[key] in junction) for key in JUNCTION):
            return None
        others = tuple(sorted((key, canonical(value)) for key, value in self.values.items()
                              if key not in JUNCTION + ("m",)))
        pair = frozenset((self.net("drain"), self.net("source")))
        return (self.model.lower(), self.net("gate"), self.net("body"), pair, others, frozenset(junction))


def uncommented(text):
    return re.split(r"\s[$;]", " " + text, maxsplit=1)[0].strip()


def read_fet(text, line):
    """The FET of one logical X line, or None when the line is no kit FET."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = TOKEN.findall(text)
    if TOKEN.sub("", text).strip():
        raise NetlistError(f"line {line}: unbalanced brace or quote")
    positions = [token for token in tokens if "=" not in token]
    if not any(FET.fullmatch(token) for token in positions):
        return None

    if len(positions) != 6 or not FET.fullmatch(positions[5]):
        raise NetlistError(f"line {line}: a kit FET needs four nets and its model: {text!r}")
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if any("=" not in token for token in tokens[first_parameter:]):
        raise NetlistError(f"line {line}: a net after the parameters: {text!r}")

    fet = Fet(*positions, params=[])
    for token in tokens[first_parameter:]:
        key, _, value = token.partition("=")
        if not KEY.fullmatch(key) or not value:
            raise NetlistError(f"line {line}: unreadable parameter {token!r}")
        if key.lower() in fet.values:
            raise NetlistError(f"line {line}: {key} given twice")
        try:
            fet.values[key.lower()] = value_of(value)
        except NetlistError as error:
            raise NetlistError(f"line {line}: {error}") from None
        fet.params.append((key, value))
    return fet


# --------------------------------------------------------------------------
# Merging
# --------------------------------------------------------------------------


def format_value(value):
    return f"{value:.15g}"


def merged_line(fingers):
    """One instance line for a group of parallel fingers, oriented as the first."""
    first = fingers[0]
    drain = first.net("drain")
    total = {key: 0.0 for key in JUNCTION if key in first.values}
    for finger in fingers:
        swapped = finger.net("drain") != drain
        for key in total:
            total[SWAPPED[key] if swapped else key] += finger.values[key] * finger.m
    m = sum(finger.m for finger in fingers)

    params = []
    for key, text in first.params:
        lower = key.lower()
        if lower in total:
            text = format_value(total[lower] / m)
        elif lower == "m":
            text = format_value(m)
        params.append(f"{key}={text}")
    if "m" not in first.values:
        params.append(f"m={format_value(m)}")
    return " ".join([first.name, first.drain, first.gate, first.source, first.body, first.model] + params)


@dataclass
class Result:
    text: str
    read: int = 0
    written: int = 0
    dummies: int = 0


class Scope:
    """FETs of one subcircuit, or of the top level, and where they stand in the output."""

    def __init__(self, name):
        self.name = name
        self.fets = []              # (Fet, index of its statement in the output)


def close(scope, output, result):
    groups = {}
    alone = []
    for fet, index in scope.fets:
        if fet.is_dummy():
            output[index] = []
            result.dummies += 1
            continue
        key = fet.group()
        if key is None:
            alone.append(index)
        else:
            groups.setdefault(key, []).append((fet, index))
    result.written += len(alone)
    for members in groups.values():
        result.written += 1
        if len(members) == 1:
            continue
        output[members[0][1]] = [merged_line([fet for fet, _ in members])]
        for _, index in members[1:]:
            output[index] = []


def merge(text):
    """Netlist text with parallel fingers merged and dummies dropped, and its counts."""
    result = Result("")
    output = []                     # items: lists of raw lines
    statements = []                 # (index in output, first line number)
    scopes = [Scope(None)]
    control = False

    for position, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if control:
            output.append([raw])
            control = not stripped.lower().startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            output.append([raw])
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"line {position}: a continuation with nothing to continue")
            output[statements[-1][0]].append(raw)
            continue
        if not (stripped[0].isalpha() or stripped[0] == "."):
            raise NetlistError(f"line {position}: unreadable line {stripped!r}")
        output.append([raw])
        statements.append((len(output) - 1, position))
        if stripped.lower().startswith(".control"):
            control = True

    # statements, once their continuations are joined
    for index, line in statements:
        joined = " ".join(uncommented(part.strip().lstrip("+")) for part in output[index])
        words = joined.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {line}: .subckt without a name")
            scopes.append(Scope(words[1].lower()))
        elif keyword == ".ends":
            if len(scopes) == 1:
                raise NetlistError(f"line {line}: .ends outside a subcircuit")
            close(scopes.pop(), output, result)
        elif keyword.startswith("x"):
            fet = read_fet(joined, line)
            if fet is not None:
                result.read += 1
                scopes[-1].fets.append((fet, index))
    if len(scopes) > 1:
        raise NetlistError(f"subcircuit {scopes[-1].name} has no .ends")
    close(scopes[0], output, result)

    result.text = "\n".join(line for item in output for line in item) + "\n"
    return result


def merge_cells(source, target):
    """Merge a cell netlist into target, for a run without mismatch samples."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed:
        raise NetlistError(f"mismatch seed {seed} is set, and merged fingers would share one draw")
    result = merge(Path(source).read_text())
    Path(target).write_text(result.text)
    return result


def main():
    parser = argparse.ArgumentParser(description="Merge parallel kit FET fingers of a netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        result = merge_cells(arguments.source, arguments.target)
    except (NetlistError, OSError) as error:
        sys.exit(f"fingers.py: {error}")
    print(f"fets_read = {result.read}")
    print(f"fets_written = {result.written}")
    print(f"dummies = {result.dummies}")


if __name__ == "__main__":
    main()
