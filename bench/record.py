#!/usr/bin/env python3
"""Records of the runs that make pvt and make crossed leave, written as reStructuredText."""

import argparse
import csv
import datetime
import itertools
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402


class RecordError(Exception):
    pass


KINDS = {
    "pvt": {
        "title": "PVT record",
        "target": "make pvt",
        "intro": (
            "The rows of current matching, charge, gain and stability are run outside CI at the "
            "corners below, which the locked limits leave out. The slow process at 100 C gives the "
            "sink the least headroom at 0.7 V and the PFD its longest delay, and the fast process "
            "at -20 C is the opposite extreme."
        ),
    },
    "crossed": {
        "title": "Crossed-corner record",
        "target": "make crossed",
        "intro": (
            "Each block is run once on its shortest bench at the crossings of the supply, "
            "temperature and passive ranges that CI does not run, and at the two corners of "
            "make pvt."
        ),
    },
    "datasheet": {
        "title": "Datasheet figures record",
        "target": "make datasheet",
        "intro": (
            "The figures of the datasheet that no row of the specification holds are run outside CI "
            "at the three corners of the locked limits. Their definitions are in design_notes.rst."
        ),
    },
}

BENCH_BLOCKS = {
    "op1_gain": "op1",
    "core_replica": "core",
    "mismatch": "the static matching of core, op1 and op2",
    "stability": "the replica loop of core and op1, and op2",
    "startup": "the start-up clamp in the whole circuit",
    "charge": "the PFD and the pump in the whole circuit",
    "slope": "the PFD and the pump in the whole circuit",
    "dummy": "op2 holding DUMMY with a whole pump current in it",
    "slew": "the replica loop while OUT slews",
    "leak": "the whole circuit disabled",
    "acquire": "the first pulses after acquisition, whole circuit",
}

ROW_BLOCKS = {
    "pm_op1": "the replica loop of core and op1",
    "pm_op2": "op2",
}

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = "row,where,value,unit,netlist"
FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (\S+=\S+(?:, \S+=\S+)*)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): ")
END_LINE = "Not a sign-off."
ERROR_LINE = "SIGNOFF ERROR:"


# configuration

def load_config(path, root, seen=()):
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        with open(os.path.join(root, path), "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}")
    merged = {"corner": [], "spec": [], "cell": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load_config(include, root, seen + (path,)).items():
            merged[key].extend(items)
    for key in merged:
        merged[key].extend(data.get(key, []))
    return merged


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    at: dict = field(default_factory=dict)
    corners: list = None
    samples: int = 0
    stretch: bool = False
    own: bool = False
    origin: str = ""


def make_row(spec, name, own=False):
    figure = spec.get("figure", "")
    if "." not in figure:
        raise RecordError(f"row {name}: figure {figure!r} is not BENCH.NAME")
    bench, figure_name = figure.split(".", 1)
    at = {key: value if isinstance(value, list) else [value] for key, value in spec.get("at", {}).items()}
    return Row(name=name, bench=bench, figure=figure_name, minimum=spec.get("min"), maximum=spec.get("max"),
               unit=spec.get("unit", ""), about=spec.get("about", ""), at=at, corners=spec.get("corners"),
               samples=spec.get("samples", 0), stretch=spec.get("stretch", False), own=own)


def configured_rows(config, blocks, benches):
    """Rows of the configuration, then the drawn blocks' own rows on figures that it has no row for."""
    rows = [make_row(spec, spec.get("name", "")) for spec in config["spec"]]
    rows = [row for row in rows if row.bench in benches]
    figures = {(row.bench, row.figure) for row in rows}
    for path, block in blocks:
        stem = os.path.splitext(os.path.basename(path))[0]
        for spec in block["spec"]:
            row = make_row(spec, f"{stem}:{spec.get('name', '')}", own=True)
            row.origin = path
            if row.bench in benches and (row.bench, row.figure) not in figures:
                rows.append(row)
    return rows


def drawn_cells(config):
    return sorted(cell["name"] for cell in config["cell"] if cell.get("layout"))


# plan

def parse_at(text):
    """BENCH:KEY=V1,V2 pairs, separated by spaces."""
    at = {}
    for pair in text.split():
        match = re.fullmatch(r"([^:\s]+):([^=\s]+)=(\S+)", pair)
        if not match:
            raise RecordError(f"--at: expected BENCH:KEY=VALUE, got {pair!r}")
        bench, key, values = match.groups()
        at.setdefault(bench, {})[key] = [number_or_text(value) for value in values.split(",")]
    return at


def number_or_text(text):
    try:
        return float(text)
    except ValueError:
        return text


def format_number(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def points_of(row, corner, override):
    """The where keys that a row must have at a corner, as (corner, ((key, value), ...))."""
    at = dict(row.at)
    at.update(override)
    keys = list(at)
    combinations = itertools.product(*(at[key] for key in keys))
    return [(corner, tuple((key, number_or_text(format_number(value))) for key, value in zip(keys, values)))
            for values in combinations]


def parse_where(text):
    fields = text.split()
    if not fields:
        raise RecordError("empty where")
    pairs = []
    for item in fields[1:]:
        if "=" not in item:
            raise RecordError(f"where {text!r} not understood")
        key, value = item.split("=", 1)
        pairs.append((key, number_or_text(value)))
    return fields[0], tuple(pairs)


def where_text(where):
    return " ".join(f"{key}={format_number(value)}" for key, value in where[1])


# judging

def judge(row, value):
    if row.minimum is not None and value < row.minimum:
        return False
    if row.maximum is not None and value > row.maximum:
        return False
    # a lone maximum met only by a negative figure is a miss, as signoff judges it
    if row.maximum is not None and row.minimum is None and value < 0:
        return False
    return True


def margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
        if row.minimum is None and value < 0:
            margins.append(value)
    return min(margins) if margins else 0.0


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{format_number(row.minimum)} to {format_number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {format_number(row.minimum)}{unit}"
    if row.maximum is not None:
        return f"at most {format_number(row.maximum)}{unit}"
    return "none"


def parse_status(text):
    """met, missed or not measured from signoff's words for a row."""
    words = text.strip()
    if words.endswith(" (stretch)"):
        words = words[: -len(" (stretch)")]
    if words.endswith(" on the schematic"):
        words = words[: -len(" on the schematic")]
    if words not in ("met", "missed", "not measured"):
        raise RecordError(f"status {text.strip()!r} not understood")
    return words


# reading a run

def to_float(text, place):
    try:
        return measure.to_float(text, place)
    except measure.MeasureError as error:
        raise RecordError(str(error))


def read_lines(path, name):
    try:
        with open(path, newline="") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{name} is missing")
    except OSError as error:
        raise RecordError(f"cannot read {name}: {error.strerror}")


def read_status(path, name):
    lines = read_lines(path, name)
    fields = lines[0].split() if len(lines) == 1 else []
    if len(fields) != 3:
        raise RecordError(f"{name}: expected 'EXIT STARTED FINISHED', got {' | '.join(lines)!r}")
    try:
        code = int(fields[0])
        started = datetime.datetime.fromisoformat(fields[1])
        finished = datetime.datetime.fromisoformat(fields[2])
    except ValueError:
        raise RecordError(f"{name}: expected 'EXIT STARTED FINISHED', got {lines[0]!r}")
    return code, started, finished


def read_log(path, name, bench, corner):
    """Figures, row verdicts, error lines and whether signoff's closing line was printed."""
    figures, verdicts, errors, ended = {}, {}, [], False
    for number, line in enumerate(read_lines(path, name), 1):
        place = f"{name}:{number}"
        if not line.strip():
            continue
        if line.startswith(ERROR_LINE):
            errors.append(line[len(ERROR_LINE):].strip())
            continue
        if line.startswith(END_LINE):
            ended = True
            continue
        match = ROW_LINE.match(line)
        if match:
            verdicts[match.group(1)] = parse_status_at(match.group(2), place)
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            raise RecordError(f"{place}: line not understood: {line!r}")
        where = (corner, parse_where(corner + match.group(3))[1])
        for item in match.group(4).split(", "):
            key, value = item.split("=", 1)
            figures.setdefault(where, {})[key] = figure_value(value, place)
    return figures, verdicts, errors, ended


def figure_value(text, place):
    """A printed figure, or the span LOW..HIGH of a figure that the bench printed more than once."""
    if ".." in text:
        low, high = text.split("..", 1)
        return to_float(low, place), to_float(high, place)
    return to_float(text, place)


def parse_status_at(text, place):
    try:
        return parse_status(text)
    except RecordError as error:
        raise RecordError(f"{place}: {error}")


def read_values(path, name, corner):
    lines = read_lines(path, name)
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{name}:1: expected the header {VALUES_HEADER!r}")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        place = f"{name}:{number}"
        if len(fields) != 5:
            raise RecordError(f"{place}: expected 5 fields, got {len(fields)}")
        row, where, value, unit, _ = fields
        try:
            key = parse_where(where)
        except RecordError as error:
            raise RecordError(f"{place}: {error}")
        if key[0] != corner:
            raise RecordError(f"{place}: corner {key[0]}, expected {corner}")
        values.setdefault((row, key), []).append((to_float(value, place), unit))
    return values


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path, name, rows):
    """signoff's verdict for each row of the bench, its rows told apart by their descriptions."""
    lines = read_lines(path, name)
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise RecordError(f"{name}:1: expected signoff's table header")
    unclaimed = list(rows)
    verdicts = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != 8:
            raise RecordError(f"{name}:{number}: expected 8 cells")
        matches = [row for row in unclaimed if row.about == cells[0]]
        if not matches:
            raise RecordError(f"{name}:{number}: no row of the configuration reads {cells[0]!r}")
        unclaimed.remove(matches[0])
        verdicts[matches[0].name] = parse_status_at(cells[7], f"{name}:{number}")
    return verdicts


def check_cells(folder, name, drawn):
    """Every simulation of the run must have taken each drawn block from its extraction."""
    try:
        entries = sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry)))
    except OSError:
        entries = []
    if not entries:
        raise RecordError(f"{name} holds no simulation")
    for entry in entries:
        cells_name = f"{name}/{entry}/cells.spice"
        comment = ""
        for line in read_lines(os.path.join(folder, entry, "cells.spice"), cells_name):
            fields = line.split()
            if line.startswith("*"):
                comment = line.strip()
            elif len(fields) > 1 and fields[0].lower() == ".subckt":
                if fields[1] in drawn and comment != f"* {fields[1]}, extracted by Magic":
                    raise RecordError(f"{cells_name}: {fields[1]} is simulated from its schematic")
                comment = ""


@dataclass
class Run:
    bench: str
    corner: str
    folder: str
    problems: list = field(default_factory=list)
    code: int = None
    started: datetime.datetime = None
    finished: datetime.datetime = None
    figures: dict = field(default_factory=dict)

    @property
    def failed(self):
        return bool(self.problems)


@dataclass
class Point:
    row: Row
    run: Run
    where: tuple
    value: float = None
    result: str = ""

    @property
    def corner(self):
        return self.run.corner

    @property
    def bad(self):
        return self.result != "met" and not (self.row.stretch and self.result == "missed")


def attempt(run, step, *arguments):
    try:
        return step(*arguments)
    except RecordError as error:
        run.problems.append(str(error))
        return None


def read_run(runs, bench, corner, rows, drawn, override):
    folder = os.path.join(runs, f"{bench}-{corner}")
    run = Run(bench, corner, folder)
    if not any(os.path.exists(path) for path in (folder, folder + ".status", folder + ".log")):
        run.problems.append("the run is missing: no folder, log or exit status")
        return run, [Point(row, run, where, result="run failed") for row in rows
                     if not row.samples and not (row.corners and corner not in row.corners)
                     for where in points_of(row, corner, override)]

    spec = os.path.join(folder, "spec")
    judged_rows = [row for row in rows if not row.own and not row.samples]
    status = attempt(run, read_status, folder + ".status", f"{folder}.status")
    log = attempt(run, read_log, folder + ".log", f"{folder}.log", bench, corner)
    values = attempt(run, read_values, os.path.join(spec, "values.csv"), f"{folder}/spec/values.csv", corner)
    table = attempt(run, read_table, os.path.join(spec, "table.md"), f"{folder}/spec/table.md", judged_rows)
    attempt(run, check_cells, os.path.join(spec, bench), f"{folder}/spec/{bench}", drawn)

    if status:
        run.code, run.started, run.finished = status
    log_verdicts = {}
    if log:
        run.figures, log_verdicts, errors, ended = log
        run.problems.extend(f"signoff: {error}" for error in errors)
        if not errors and not ended:
            run.problems.append("signoff did not finish its output")
        if not errors and not run.figures:
            run.problems.append("the bench printed no figure")
    if values:
        known = {row.name for row in rows}
        for name in sorted({name for name, _ in values} - known):
            run.problems.append(f"values.csv holds row {name}, which bench {bench} has not")

    points = []
    for row in rows:
        if row.samples or (row.corners and corner not in row.corners):
            continue
        row_points = [judge_point(run, row, where, values or {}) for where in points_of(row, corner, override)]
        points.extend(row_points)
        if not row.own and table is not None and values is not None:
            compare_verdicts(run, row, row_points, table, log_verdicts)
    check_exit(run, rows, table or {})
    if run.failed:
        for point in points:
            point.result = "run failed"
    return run, points


def judge_point(run, row, where, values):
    if row.own:
        found = run.figures.get(where, {}).get(row.figure)
        found = [] if found is None else list(found) if isinstance(found, tuple) else [found]
    else:
        found = []
        for value, unit in values.get((row.name, where), []):
            if unit != row.unit:
                run.problems.append(f"row {row.name} at {where_words(where)}: unit {unit!r}, expected {row.unit!r}")
            found.append(value)
    point = Point(row, run, where)
    if not found:
        point.result = "no figure"
    else:
        point.value = worst(row, found)
        point.result = "met" if all(judge(row, value) for value in found) else "missed"
    return point


def compare_verdicts(run, row, points, table, log_verdicts):
    results = {point.result for point in points}
    own = "not measured" if "no figure" in results else "missed" if "missed" in results else "met"
    theirs = table.get(row.name)
    if theirs is None:
        run.problems.append(f"table.md has no line for row {row.name}")
    elif theirs != own:
        run.problems.append(f"table.md calls row {row.name} {theirs}, its figures make it {own}")
    if row.name in log_verdicts and log_verdicts[row.name] != theirs:
        run.problems.append(f"the log calls row {row.name} {log_verdicts[row.name]}, table.md {theirs}")


def check_exit(run, rows, table):
    if run.code is None:
        return
    stretch = {row.name for row in rows if row.stretch}
    missed = [name for name, verdict in table.items() if verdict != "met"]
    gating = [name for name in missed if name not in stretch]
    if run.code not in (0, 1):
        run.problems.append(f"signoff exited {run.code}")
    elif run.code == 1 and not missed and not run.problems:
        run.problems.append("signoff exited 1 with every row met")
    elif run.code == 0 and gating:
        run.problems.append(f"signoff exited 0 with {', '.join(gating)} missed")


def collect(runs, corners, benches, rows, drawn, at):
    record_runs, points = [], []
    for corner in corners:
        for bench in benches:
            bench_rows = [row for row in rows if row.bench == bench]
            run, run_points = read_run(runs, bench, corner, bench_rows, drawn, at.get(bench, {}))
            record_runs.append(run)
            points.extend(run_points)
    return record_runs, points


# writing

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return lines + [""]


def spoken_list(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 90:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""] if line else lines


def stamp(moment):
    return moment.strftime("%Y-%m-%d %H:%M") if moment else ""


def figure_words(value):
    if isinstance(value, tuple):
        return f"{value[0]:.5g} to {value[1]:.5g}"
    return f"{value:.5g}"


def figure_text(value):
    return "" if value is None else f"{value:.5g}"


def block_of(row):
    if row.name in ROW_BLOCKS:
        return ROW_BLOCKS[row.name]
    if row.own:
        return row.name.split(":", 1)[0]
    return BENCH_BLOCKS.get(row.bench, row.bench)


def where_words(where):
    text = where_text(where)
    return f"{where[0]}, {text}" if text else where[0]


def findings(record_runs, points):
    lines = []
    for run in record_runs:
        if run.failed:
            block = BENCH_BLOCKS.get(run.bench, run.bench)
            lines.append(f"The {run.bench} run at {run.corner} failed, so {block} went unchecked there "
                         f"({run.folder}): {'; '.join(run.problems)}.")
    for point in points:
        if point.result == "missed":
            kind = "stretch row" if point.row.stretch else "row"
            lines.append(f"At {where_words(point.where)}, {block_of(point.row)} missed the {kind} "
                         f"{point.row.name}: {figure_text(point.value)} {point.row.unit} against "
                         f"{limit_text(point.row)} ({point.run.folder}).")
        elif point.result == "no figure":
            lines.append(f"At {where_words(point.where)}, {block_of(point.row)} gave no figure for "
                         f"{point.row.name} ({point.run.folder}).")
    return lines


@dataclass
class Record:
    kind: str
    config_path: str
    config: dict
    runs: list
    points: list
    rows: list
    corners: list
    benches: list
    drawn: list
    at: dict
    source: str


def render(record):
    out = render_intro(record) + render_corners(record) + render_findings(record)
    out += render_rows(record) + render_runs(record) + render_figures(record)
    return "\n".join(out).rstrip() + "\n"


def render_intro(record):
    text = KINDS[record.kind]
    out = [f".. Generated by bench/record.py from the runs of {text['target']}. Do not edit.", ""]
    out += heading(text["title"], "=")
    out += paragraph(f"This record is generated by bench/record.py from the runs of ``{text['target']}`` and "
                     f"must not be edited. {text['intro']}")
    lines = []
    for bench in record.benches:
        at = ", ".join(f"{key}={','.join(format_number(value) for value in values)}"
                       for key, values in record.at.get(bench, {}).items())
        lines.append([escape(bench), escape(BENCH_BLOCKS.get(bench, bench)), escape(at or "as the rows")])
    return out + list_table(["Bench", "Holds", "At"], lines, [20, 50, 30])


def render_corners(record):
    out = heading("Corners", "-")
    known = {corner["name"]: corner for corner in record.config["corner"]}
    lines = []
    for name in record.corners:
        corner = known[name]
        passives = ", ".join(str(corner[key]) for key in ("res", "cap", "hbt") if key in corner) or "typ"
        lines.append([escape(name), escape(corner.get("process", "")), f"{format_number(corner.get('vdd', ''))} V",
                      f"{format_number(corner.get('temp', ''))} C", escape(passives)])
    out += list_table(["Corner", "Process", "VDD", "Temperature", "res, cap, hbt"], lines, [20, 15, 15, 20, 30])

    drawn = " and ".join(record.drawn) if record.drawn else "none"
    out += paragraph(f"Each run is ``signoff sim {record.config_path} BENCH --corner NAME --samples 0``, one "
                     f"bench and one corner at a time. The drawn blocks ({drawn}) are simulated from their "
                     f"extracted layouts, which is checked in the cells.spice of every simulation, and the "
                     f"other blocks from their schematics. signoff's table calls a row met on the schematic "
                     f"whenever a block without layout takes part.")
    notes = []
    sampled = [row.name for row in record.rows if row.samples]
    if sampled:
        notes.append(f"The rows held over mismatch samples ({spoken_list(sampled)}) are not run, because the "
                     f"runs carry no mismatch samples.")
    elsewhere = [row.name for row in record.rows if not row.samples and row.corners
                 and not any(corner in row.corners for corner in record.corners)]
    if elsewhere:
        notes.append(f"The rows held at other corners only ({spoken_list(elsewhere)}) are not run.")
    own = [row for row in record.rows if row.own]
    if own:
        origins = sorted({row.origin for row in own})
        notes.append(f"The rows {spoken_list(row.name for row in own)} are the drawn blocks' own rows, from "
                     f"{spoken_list(origins)}. {record.config_path} has no row on those figures, so they are "
                     f"judged here from the figure that the bench printed.")
    notes.append("A stretch row that is missed is recorded and gates nothing.")
    if not record.source:
        notes.append("The revision of the project that the runs were made from was not recorded.")
    elif record.source.endswith("-dirty"):
        notes.append(f"The runs were made from revision {record.source[:-len('-dirty')]} with changes that "
                     f"were not committed when they started.")
    else:
        notes.append(f"The runs were made from revision {record.source}.")
    return out + paragraph(" ".join(notes))


def render_findings(record):
    out = heading("Findings", "-")
    failed = sum(run.failed for run in record.runs)
    missed = sum(point.result == "missed" for point in record.points)
    summary = f"{len(record.points)} figures of rows were taken from {len(record.runs)} runs."
    if failed or missed:
        summary += f" Of these runs {failed} failed, and {missed} of the figures missed their rows."
    out += paragraph(summary)
    found = findings(record.runs, record.points)
    if not found:
        out += paragraph("Every run completed and every row was met at every corner, so no block stopped "
                         "working or missed a row.")
    else:
        out += ["- " + escape(line) for line in found] + [""]

    lines = []
    for bench in record.benches:
        cells = [escape(bench)]
        for corner in record.corners:
            run = next(run for run in record.runs if run.bench == bench and run.corner == corner)
            points = [point for point in record.points if point.run is run]
            missed = sorted({point.row.name for point in points if point.result == "missed"},
                            key=[row.name for row in record.rows].index)
            if run.failed:
                cells.append("run failed")
            elif missed:
                cells.append(escape("missed " + ", ".join(missed)))
            else:
                cells.append("met")
        lines.append(cells)
    width = max(10, 80 // len(record.corners))
    return out + list_table(["Bench"] + [escape(corner) for corner in record.corners], lines,
                            [20] + [width] * len(record.corners))


def render_rows(record):
    out = heading("Rows", "-")
    order = {row.name: index for index, row in enumerate(record.rows)}
    corner_order = {name: index for index, name in enumerate(record.corners)}
    lines = []
    for point in sorted(record.points, key=lambda point: (order[point.row.name], corner_order[point.corner])):
        name = point.row.name + (" (stretch)" if point.row.stretch else "")
        figure = figure_text(point.value)
        lines.append([escape(name), escape(point.corner), escape(where_text(point.where)),
                      f"{figure} {escape(point.row.unit)}" if figure else "", escape(limit_text(point.row)),
                      escape(point.result), escape(point.run.folder), stamp(point.run.finished)])
    if not lines:
        return out + paragraph("These benches have no row, so their figures are listed under Printed figures only.")
    return out + list_table(["Row", "Corner", "Where", "Figure", "Limit", "Result", "Run", "Finished (UTC)"],
                            lines, [16, 14, 10, 12, 14, 10, 16, 14])


def render_runs(record):
    out = heading("Runs", "-")
    lines = []
    for run in record.runs:
        minutes = f"{(run.finished - run.started).total_seconds() / 60:.1f}" if run.started else ""
        result = "failed: " + "; ".join(run.problems) if run.failed else "completed"
        lines.append([escape(run.folder), escape(run.bench), escape(run.corner),
                      "" if run.code is None else str(run.code), stamp(run.started), minutes, escape(result)])
    return out + list_table(["Run", "Bench", "Corner", "Exit", "Started (UTC)", "Minutes", "Result"],
                            lines, [20, 12, 12, 6, 14, 8, 28])


def render_figures(record):
    out = heading("Printed figures", "-")
    out += paragraph("Every figure that each bench printed, as signoff printed it, rows or not.")
    lines = []
    for run in record.runs:
        for where, figures in run.figures.items():
            listed = ", ".join(f"``{name}`` = {figure_words(value)}" for name, value in figures.items())
            lines.append([escape(run.folder), escape(where_text(where)), listed])
    if not lines:
        return out + paragraph("No run printed a figure.")
    return out + list_table(["Run", "Where", "Figures"], lines, [25, 10, 65])


def read_source(path):
    """The revision that git described when the runs started, or '' where it was not recorded."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError:
        return ""
    return words[0] if len(words) == 1 and words[0] != "unknown" else ""


def main(arguments):
    parser = argparse.ArgumentParser(prog="record.py", description="write the record of make pvt or make crossed")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--runs", required=True, help="folder that holds BENCH-CORNER runs")
    parser.add_argument("--corners", required=True, help="corners, separated by spaces")
    parser.add_argument("--benches", required=True, help="benches, separated by spaces")
    parser.add_argument("--at", default="", help="BENCH:KEY=VALUE pairs that override a bench's rows")
    parser.add_argument("--config", default="bench/records.toml")
    parser.add_argument("--blocks", default="signoff/op1.toml signoff/core.toml",
                        help="configurations of the drawn blocks, whose own rows judge their benches")
    parser.add_argument("--root", default=".", help="folder that configuration paths are relative to")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    corners, benches = options.corners.split(), options.benches.split()
    try:
        if not corners or not benches:
            raise RecordError("no corner or no bench to record")
        at = parse_at(options.at)
        config = load_config(options.config, options.root)
        blocks = [(path, load_config(path, options.root)) for path in options.blocks.split()]
        rows = configured_rows(config, blocks, benches)
        unknown = [name for name in corners if name not in {corner["name"] for corner in config["corner"]}]
        if unknown:
            raise RecordError(f"corners not in {options.config}: {', '.join(unknown)}")
    except RecordError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 2
    drawn = drawn_cells(config)

    record_runs, points = collect(options.runs, corners, benches, rows, drawn, at)
    text = render(Record(options.kind, options.config, config, record_runs, points, rows, corners, benches, drawn,
                         at, read_source(os.path.join(options.runs, "source"))))
    temporary = options.out + ".new"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, options.out)

    failed = [run for run in record_runs if run.failed]
    bad = [point for point in points if point.bad and point.result != "run failed"]
    print(f"{options.out}: {len(record_runs)} runs, {len(failed)} failed; {len(points)} row figures, "
          f"{len(bad)} missed or absent outside stretch rows")
    for line in findings(record_runs, points):
        print(f"  {line}")
    return 1 if failed or bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
