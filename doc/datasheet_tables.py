#!/usr/bin/env python3
"""Writes doc/datasheet_figures.rst from a sign-off run's values.csv:
python3 doc/datasheet_tables.py build/signoff/vco/spec/values.csv --config signoff/vco.toml --core build/signoff/core > doc/datasheet_figures.rst"""
import argparse
import collections
import csv
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORE_CELL = "vco_core"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")

Figure = collections.namedtuple("Figure", "where value unit")


class FigureError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool = False
    corners: list = dataclasses.field(default_factory=list)  # empty for a mismatch row
    samples: int = 0
    source: str = ""
    own: bool = False
    figures: list = dataclasses.field(default_factory=list)


# INPUTS

def read_values(path):
    """{row: [Figure]} in the order of the file."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise FigureError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in COLUMNS) or not record["row"]:
                raise FigureError(f"{path}, line {line}: not a full row")
            try:
                value = float(record["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FigureError(f"{path}, line {line}: {record['value']!r} is not a number")
            values.setdefault(record["row"], []).append(Figure(record["where"], value, record["unit"]))
    return values


def read_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"{path}: {error}") from None


def netlist_source(run):
    """Whether the run simulated the drawn core, from the netlists that the tool left in its folder."""
    netlists = run / "netlists"
    if (netlists / f"{CORE_CELL}.spice").exists():
        return "extracted core"
    if (netlists / f"{CORE_CELL}.schematic.spice").exists():
        return "schematic"
    raise FigureError(f"{netlists}: no {CORE_CELL} netlist, so the source of the figures is unknown")


def rows_of(config, values, run, own=False, own_specs=()):
    """The [[spec]] rows of a configuration, each with its figures from the run.

    own_specs are the project's own rows beside the locked ones, judged in the same run.
    """
    corners = [corner["name"] for corner in config.get("corner", [])]
    source = netlist_source(run)
    rows = {}
    for spec, spec_own in [(spec, own) for spec in config.get("spec", [])] + [(spec, True) for spec in own_specs]:
        try:
            name, figure = spec["name"], spec["figure"]
        except KeyError as error:
            raise FigureError(f"a [[spec]] row has no {error.args[0]}") from None
        samples = int(spec.get("samples", 0))
        rows[name] = Row(name=name, about=spec.get("about", ""), unit=spec.get("unit", ""),
                         low=spec.get("min"), high=spec.get("max"), stretch=bool(spec.get("stretch", False)),
                         corners=[] if samples else list(spec.get("corners", corners)), samples=samples,
                         source="model" if figure.split(".")[0] == "model" else source, own=spec_own)

    for name, figures in values.items():
        if name not in rows:
            raise FigureError(f"the run has figures of {name}, which is no row of the limits")
        row = rows[name]
        for figure in figures:
            if row.unit and figure.unit != row.unit:
                raise FigureError(f"{name} at {figure.where} is in {figure.unit!r}, the row in {row.unit!r}")
            sample = SAMPLE.match(figure.where)
            if row.samples and not (sample and sample.group(1) in corners):
                raise FigureError(f"{name} is a mismatch row, but has a figure at {figure.where!r}")
            if not row.samples and figure.where not in row.corners:
                raise FigureError(f"{name} has a figure at {figure.where!r}, which is not one of its corners")
        row.figures = list(figures)
    return list(rows.values()), corners


# JUDGEMENT

def margin(row, value):
    """Distance to the nearer bound, negative outside; None for a row without a limit."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins) if margins else None


def worst(row):
    """The figure nearest its limit, or of largest magnitude for a row without one; the first on a tie."""
    if not row.figures:
        return None
    if row.low is None and row.high is None:
        return min(row.figures, key=lambda figure: -abs(figure.value))
    return min(row.figures, key=lambda figure: margin(row, figure.value))


def missing(row):
    """What the row should have been run at and was not."""
    found = {figure.where for figure in row.figures}
    if row.samples:
        short = row.samples - len(found)
        return [f"{short} of {row.samples} samples"] if short > 0 else []
    return [corner for corner in row.corners if corner not in found]


def result(row):
    figure = worst(row)
    if figure is None:
        text = "not run"
    else:
        left = margin(row, figure.value)
        text = "printed" if left is None else "met" if left >= 0 else "missed"
        if missing(row):
            text += ", not run at " + ", ".join(missing(row))
    if row.stretch:
        text += ", stretch row, gates nothing"
    return text


# TEXT

def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    else:
        text = "none, printed"
    if row.own:
        text += ", the project's own limit, not locked"
    return text


def cell_text(cell):
    # A cell of punctuation alone, such as the unit %, reads as a section underline.
    return "\\" + cell if re.fullmatch(r"[^\w\s]+", cell) else cell


def list_table(title, widths, header, body):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        cells = [cell_text(cell) for cell in cells]
        out.append(f"   * - {cells[0]}".rstrip())
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out + [""]


def limits_table(rows):
    body = []
    for row in rows:
        figure = worst(row)
        label = f"{row.about} (``{row.name}``)" if row.about else f"``{row.name}``"
        if figure is None:
            body.append([label, limit_text(row), "not run", "", row.source, result(row)])
        else:
            body.append([label, limit_text(row), f"{number(figure.value)} {row.unit}".strip(), figure.where,
                         row.source, result(row)])
    return list_table("Table 1. Rows, limits and worst figures", [34, 16, 11, 10, 10, 19],
                      ["Row", "Limit", "Worst", "Where", "Source", "Result"], body)


def corners_table(rows, corners):
    body = []
    for row in rows:
        cells = [f"``{row.name}``", row.unit]
        for corner in corners:
            if corner not in row.corners:
                cells.append("")
                continue
            found = [number(figure.value) for figure in row.figures if figure.where == corner]
            cells.append(", ".join(found) if found else "not run")
        if row.samples:
            found = [figure.value for figure in row.figures]
            if not found:
                cells.append("not run")
            else:
                count = f"{len(found)} samples" if len(found) >= row.samples else f"{len(found)} of {row.samples} samples"
                cells.append(f"{number(min(found))} to {number(max(found))}, {count}")
        else:
            cells.append("")
        body.append(cells)
    return list_table("Table 2. Figures at each corner and over the mismatch samples",
                      [22, 8] + [10] * len(corners) + [18],
                      ["Row", "Unit"] + corners + ["Mismatch samples"], body)


def document(rows, corners, runs, command):
    sources = {row.source for row in rows}
    out = [f".. Generated by doc/datasheet_tables.py from the run in {' and the run in '.join(runs)}.",
           "   Do not edit it by hand. Write it again with",
           f"   {command}",
           ""]
    out += [f"The figures below come from the run in ``{runs[0]}``" +
            (f" and, for the core alone, from the run in ``{runs[1]}``." if len(runs) > 1 else "."),
            "The worst figure is the one nearest its limit over every corner and sample of the run.",
            "For a range it is the figure with the least margin to either bound, and for a row",
            "without a limit it is the figure of largest magnitude.",
            "A row that the run has no figure for is written as not run.", ""]
    if "extracted core" in sources:
        out += [f"Extracted core means ``{CORE_CELL}`` drawn and extracted with its wiring capacitance,",
                "with the coil, and in the whole circuit the buffer and detector, from their schematics.",
                "The tool's own table says schematic for the whole-circuit rows, since the buffer and",
                "detector have no layout.", ""]
    if "model" in sources:
        out += ["Model means the Verilog-A model of the core, judged against the transistors.", ""]
    if any(row.own for row in rows):
        out += ["A limit marked as the project's own comes from a configuration of the project, not",
                "from the specification, and is not locked.", ""]
    out += limits_table(rows)
    out += ["Each row of Table 2 has the source that Table 1 gives it. A blank cell is a corner",
            "at which the row is not judged.", ""]
    out += corners_table(rows, corners)
    return "\n".join(out).rstrip() + "\n"


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("values", help="values.csv of the run, in its spec folder")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "vco.limits.toml"))
    parser.add_argument("--config", help="the run's own configuration, whose [[spec]] rows are the project's own")
    parser.add_argument("--core", help="folder of the core configuration's run")
    parser.add_argument("--core-config", default=str(ROOT / "signoff" / "core.toml"))
    arguments = parser.parse_args(argv)

    try:
        values_path = Path(arguments.values)
        run = values_path.parent.parent
        own_specs = read_config(arguments.config).get("spec", []) if arguments.config else []
        rows, corners = rows_of(read_config(arguments.limits), read_values(values_path), run, own_specs=own_specs)
        runs = [shown(run)]
        if arguments.core:
            core_run = Path(arguments.core)
            core_rows, core_corners = rows_of(read_config(arguments.core_config),
                                              read_values(core_run / "spec" / "values.csv"), core_run, own=True)
            rows += core_rows
            corners += [corner for corner in core_corners if corner not in corners]
            runs.append(shown(core_run))
    except FigureError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    command = "python3 doc/datasheet_tables.py " + " ".join(argv if argv is not None else sys.argv[1:])
    sys.stdout.write(document(rows, corners, runs, command.rstrip() + " > doc/datasheet_figures.rst"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
