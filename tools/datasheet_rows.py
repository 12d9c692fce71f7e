# ==========================================================================
# datasheet_rows.py  performance table from a sign-off run
# ==========================================================================
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
LIMIT = re.compile(r"no limit|at least [-+0-9.eE]+(, at most [-+0-9.eE]+)?|at most [-+0-9.eE]+")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Benches whose figures come from the real-number model or the logic, not from a netlist
SOURCES = {
    "model_dr":   "model",
    "model_sndr": "model",
    "calib":      "model",
    "cal_rtl":    "RTL in Icarus",
    "cal_flow":   "routed layout",
}
FIGURES = {
    "dcmean.model_diff_pct": "model against transistors ({netlist})",
}


class RowError(Exception):
    pass


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
def cells(line):
    """Cells of one table line, with the escaped bars of a description kept."""
    if not (line.startswith("|") and line.endswith("|")):
        raise RowError(f"not a table line: {line!r}")
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RowError(f"{path}: no rows")
    if cells(lines[0]) != HEADER:
        raise RowError(f"{path}: the header is not {' | '.join(HEADER)}")
    if set(cells(lines[1])) != {"---"} or len(cells(lines[1])) != len(HEADER):
        raise RowError(f"{path}: the second line is not the header rule")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        try:
            found = cells(line)
        except RowError as error:
            raise RowError(f"{path}:{number}: {error}") from None
        if len(found) != len(HEADER):
            raise RowError(f"{path}:{number}: {len(found)} cells, not {len(HEADER)}")
        row = dict(zip(HEADER, found))
        status = STATUS.fullmatch(row["Status"])
        if not row["Row"] or not status or not LIMIT.fullmatch(row["Limit"]):
            raise RowError(f"{path}:{number}: unreadable row {line!r}")
        measured = status[1] != "not measured"
        if measured and not (NUMBER.fullmatch(row["Worst"]) and row["Where"]):
            raise RowError(f"{path}:{number}: a measured row needs a number and a corner")
        if not measured and row["Worst"]:
            raise RowError(f"{path}:{number}: a row not measured has a figure")
        row.update(measured=measured, schematic=bool(status[2]), stretch=bool(status[3]))
        rows.append(row)
    return rows


def read_config(config):
    """A configuration merged with the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise RowError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{config}: {error}") from None
    includes = data.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(ROOT / name).items():
            data[key] = value + data.get(key, []) if isinstance(value, list) else data.get(key, value)
    return data


def instantiated(deck, seen=None):
    """Names of the subcircuits that a deck and the files it includes instantiate."""
    seen = set() if seen is None else seen
    deck = Path(deck).resolve()
    if deck in seen:
        return set()
    seen.add(deck)
    if not deck.is_file():
        raise RowError(f"{deck}: no such deck")
    text = re.sub(r"\n\+", " ", deck.read_text(errors="replace"))
    names = set()
    for line in text.splitlines():
        words = re.sub(r"\s[$;].*", "", line).split()
        if words and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            names.add(plain[-1].lower() if plain else "")
        elif words and words[0].lower() in (".include", ".inc"):
            names |= instantiated(deck.parent / words[1].strip("\"'"), seen)
    return names


class Config:
    """Figure, bench and cells behind each row of a sign-off configuration."""

    def __init__(self, path):
        data = read_config(path)
        library = data.get("library", {})
        self.cells = [name.lower() for name in library.get("cells", [])]
        drawn = {entry.get("name", "").lower() for entry in data.get("cell", []) if entry.get("layout")}
        self.drawn = set(self.cells) if library.get("layout") else drawn
        self.benches = {entry.get("name"): entry for entry in data.get("bench", [])}
        self.figures = {}
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise RowError(f"{path}: a [[spec]] row without a name or figure")
            self.figures[entry.get("about", entry["name"])] = entry["figure"]

    def held(self, bench):
        entry = self.benches.get(bench)
        if entry is None:
            raise RowError(f"there is no [[bench]] named {bench}")
        if "deck" in entry:
            found = instantiated(ROOT / entry["deck"])
        else:
            cell = entry.get("cell", [])
            found = {name.lower() for name in ([cell] if isinstance(cell, str) else cell)}
        return found & set(self.cells)


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
def source(row, figure, config):
    """Model, RTL or netlist of a figure. The netlist must agree with the run's Status column."""
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    held = config.held(bench)
    drawn, plain = sorted(held & config.drawn), sorted(held - config.drawn)
    if row["measured"] and row["schematic"] != bool(plain):
        word = "on the schematic" if row["schematic"] else "not on the schematic"
        raise RowError(f"row {row['Row']!r} is {word} in the run, and bench {bench} holds {sorted(held) or 'no cell'}")
    if drawn and plain:
        netlist = f"{', '.join(drawn)} extracted, rest schematic"
    else:
        netlist = "extracted layout" if drawn else "schematic"
    if figure in FIGURES:
        return FIGURES[figure].format(netlist=netlist)
    return netlist


def with_unit(text, unit):
    unit = "" if unit == "count" else unit
    return NUMBER.sub(lambda match: f"{match[0]} {unit}".strip(), text)


def datasheet_row(row, config):
    figures = config.figures
    if row["Row"] not in figures:
        raise RowError(f"row {row['Row']!r} is in no [[spec]] of the configuration")
    limit = "none" if row["Limit"] == "no limit" else with_unit(row["Limit"], row["Unit"])
    if row["stretch"] and limit != "none":
        limit += " (stretch)"
    if row["measured"]:
        worst = with_unit(row["Worst"], row["Unit"]) + " (missed)" * row["Status"].startswith("missed")
    else:
        worst = "not measured"
    return [row["Row"], limit, worst, row["Where"], source(row, figures[row["Row"]], config)]


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(rows, source_text):
    lines = [
        f".. Generated by tools/datasheet_rows.py from the table of {source_text}.",
        ".. Edits are lost when it is generated again.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 18 16 14 12",
        "",
    ]
    for row in [["Parameter", "Limit", "Worst", "Where", "Source"], *rows]:
        lines += [f"   * - {escape(row[0])}"] + [f"     - {escape(cell)}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="performance table of the datasheet from a sign-off run")
    parser.add_argument("table", help="spec/table.md of a sign-off run")
    parser.add_argument("--source", required=True, help='run named in the header comment ("CI run of commit 52dc766")')
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lodrift.toml"), help="sign-off configuration of the run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_rows.rst"))
    arguments = parser.parse_args(argv)
    try:
        config = Config(arguments.config)
        rows = [datasheet_row(row, config) for row in read_table(arguments.table)]
    except RowError as error:
        sys.exit(f"datasheet_rows: {error}")
    Path(arguments.out).write_text(list_table(rows, arguments.source))
    print(f"wrote {arguments.out} ({len(rows)} rows from {arguments.table})")


if __name__ == "__main__":
    main()
