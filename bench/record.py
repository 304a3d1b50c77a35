#!/usr/bin/env python3
"""Records of the runs that make pvt, make crossed and make datasheet leave, written as reStructuredText."""

import argparse
import csv
import datetime
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field


class RecordError(Exception):
    pass


# a new kind needs an entry here and a make target that calls record.py with its name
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
    "model": {
        "title": "Model comparison record",
        "target": "make model-record",
        "intro": (
            "The model bench is run outside CI with its whole step table, fitted every 0.2 V from "
            "0.7 V to 2.3 V with steps of 20 ps to 1 ns of both signs, and compared with transistor "
            "steps of 30 ps to 750 ps, between the table's, at 0.8 V, 1.2 V, 1.6 V and 2.2 V. The "
            "same runs compare the model's pull at 10 % frequency error, and its wake after EN at "
            "1.1 V and 1.9 V, with the transistors at every corner."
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
    "model_full": "the model against transient runs of the whole circuit",
}

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (\S+=\S+(?:, \S+=\S+)*)$")
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic$")
TAIL_LINES = 12


# quoted files

def read_lines(path):
    try:
        with open(path, newline="") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path} is missing")
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """signoff's spec/table.md, one list of its eight cells for each row."""
    lines = read_lines(path)
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != TABLE_RULE:
        raise RecordError(f"{path}:1: expected signoff's table header")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != 8 or not all(cells[index] for index in (0, 2, 7)):
            raise RecordError(f"{path}:{number}: expected 8 cells, got {line!r}")
        rows.append(cells)
    return rows


def read_values(path):
    """signoff's spec/values.csv, one list of row, where, value, unit and netlist for each value."""
    lines = read_lines(path)
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise RecordError(f"{path}:1: expected the header {','.join(VALUES_HEADER)!r}")
    values = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
        try:
            float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: value {fields[2]!r} is not a number")
        if not fields[0] or not fields[1]:
            raise RecordError(f"{path}:{number}: row or where is empty")
        values.append(fields)
    return values


def read_status(path):
    """The exit status and the start and end times that make wrote beside the run."""
    lines = read_lines(path)
    fields = lines[0].split() if len(lines) == 1 else []
    try:
        if len(fields) != 3:
            raise ValueError
        return int(fields[0]), datetime.datetime.fromisoformat(fields[1]), datetime.datetime.fromisoformat(fields[2])
    except ValueError:
        raise RecordError(f"{path}: expected 'EXIT STARTED FINISHED', got {' | '.join(lines)!r}")


def read_command(path):
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) != 1:
        raise RecordError(f"{path}: expected one command line")
    return lines[0].strip()


def printed_figures(lines):
    """The figure lines of signoff's output, as (where, figures) in the order printed."""
    figures = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures.append(((match.group(2) + match.group(3)), match.group(4)))
    return figures


def extracted_cells(folder):
    """Cells that every simulation of the run took from Magic's extraction, or None without a simulation."""
    common = None
    for entry in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, entry, "cells.spice")
        if not os.path.isfile(path):
            continue
        cells = {match.group(1) for match in map(EXTRACTED.match, read_lines(path)) if match}
        common = cells if common is None else common & cells
    return common


# runs

@dataclass
class Run:
    bench: str
    corner: str
    folder: str
    problems: list = field(default_factory=list)
    command: str = ""
    code: int = None
    started: datetime.datetime = None
    finished: datetime.datetime = None
    table: list = field(default_factory=list)
    values: list = field(default_factory=list)
    figures: list = field(default_factory=list)
    extracted: set = None
    tail: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)


def attempt(run, step, path):
    try:
        return step(path)
    except RecordError as error:
        run.problems.append(str(error))
        return None


def read_run(runs, bench, corner):
    folder = os.path.join(runs, f"{bench}-{corner}")
    run = Run(bench, corner, folder)
    if not any(os.path.exists(folder + suffix) for suffix in ("", ".status", ".log")):
        run.problems.append("the run is missing: no folder, log or exit status")
        return run

    # the command was kept from the first runs of make on, so its absence is told, not failed
    if os.path.exists(folder + ".command"):
        run.command = attempt(run, read_command, folder + ".command") or ""

    status = attempt(run, read_status, folder + ".status")
    if status:
        run.code, run.started, run.finished = status
        if run.code != 0:
            run.problems.append(f"signoff exited {run.code}")

    log = attempt(run, read_lines, folder + ".log") or []
    run.figures = printed_figures(log)
    run.tail = log[-TAIL_LINES:]

    spec = os.path.join(folder, "spec")
    run.table = attempt(run, read_table, os.path.join(spec, "table.md")) or []
    run.values = attempt(run, read_values, os.path.join(spec, "values.csv")) or []
    try:
        run.extracted = extracted_cells(os.path.join(spec, bench))
    except RecordError as error:
        run.problems.append(str(error))
    return run


def collect(runs, corners, benches):
    return [read_run(runs, bench, corner) for corner in corners for bench in benches]


# writing

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(text):
    return f"``{text}``" if text else ""


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            marker = "*" if index == 0 else " "
            lines.append(f"   {marker} - {cell}" if cell != "" else f"   {marker} -")
    return lines + [""]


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


def outcome(run):
    if run.failed:
        return "failed: " + "; ".join(run.problems)
    return "completed, exit 0"


@dataclass
class Record:
    kind: str
    config_path: str
    corners: list
    corner_table: dict
    benches: list
    runs: list
    source: str


def render(record):
    out = render_intro(record) + render_corners(record) + render_runs(record) + render_failures(record)
    out += render_verdicts(record) + render_values(record) + render_figures(record)
    return "\n".join(out).rstrip() + "\n"


def render_intro(record):
    kind = KINDS[record.kind]
    out = [f".. Generated by bench/record.py from the runs of {kind['target']}. Do not edit.", ""]
    out += heading(kind["title"], "=")
    out += paragraph(f"This record is generated by bench/record.py from the runs of ``{kind['target']}`` and "
                     f"must not be edited. {kind['intro']} Every verdict and figure below is quoted from "
                     f"signoff's own output of each run (spec/table.md, spec/values.csv and its log), and "
                     f"none is judged here.")
    lines = [[escape(bench), escape(BENCH_BLOCKS.get(bench, bench))] for bench in record.benches]
    return out + list_table(["Bench", "Holds"], lines, [25, 75])


def render_corners(record):
    out = heading("Corners", "-")
    lines = []
    for name in record.corners:
        corner = record.corner_table[name]
        passives = ", ".join(str(corner[key]) for key in ("res", "cap", "hbt") if key in corner) or "typ"
        lines.append([escape(name), escape(corner.get("process", "")), f"{corner.get('vdd', '')} V",
                      f"{corner.get('temp', '')} C", escape(passives)])
    return out + list_table(["Corner", "Process", "VDD", "Temperature", "res, cap, hbt"], lines, [20, 15, 15, 20, 30])


def render_runs(record):
    out = heading("Runs", "-")
    failed = sum(run.failed for run in record.runs)
    summary = f"{len(record.runs)} runs of {record.config_path}, one bench and one corner at a time"
    summary += f": {len(record.runs) - failed} completed with exit 0 and {failed} failed." if failed else \
        ", and every one completed with exit 0."
    if not record.source:
        summary += " The revision of the project that the runs were made from was not recorded."
    elif record.source.endswith("-dirty"):
        summary += (f" The runs were made from revision {record.source[:-len('-dirty')]} with changes that "
                    f"were not committed when they started.")
    else:
        summary += f" The runs were made from revision {record.source}."
    summary += (" The column Extracted names the blocks that every simulation of the run took from Magic's "
                "extraction (the comments of its cells.spice).")
    out += paragraph(summary)
    lines = []
    for run in record.runs:
        extracted = "" if run.extracted is None else ", ".join(sorted(run.extracted)) or "none"
        lines.append([escape(run.folder), escape(run.bench), escape(run.corner), literal(run.command) or "not recorded",
                      "" if run.code is None else str(run.code), stamp(run.started), stamp(run.finished),
                      escape(extracted), escape(outcome(run))])
    return out + list_table(["Run", "Bench", "Corner", "Command", "Exit", "Started (UTC)", "Finished (UTC)",
                             "Extracted", "Outcome"], lines, [13, 8, 9, 26, 4, 10, 10, 8, 12])


def render_failures(record):
    failed = [run for run in record.runs if run.failed]
    if not failed:
        return []
    out = heading("Failed runs", "-")
    for run in failed:
        out += paragraph(f"{escape(run.folder)}: {escape('; '.join(run.problems))}.")
        if run.tail:
            out += ["Last lines of its log::", ""] + [f"   {line}" for line in run.tail] + [""]
        else:
            out += paragraph("It left no log.")
    return out


def render_verdicts(record):
    out = heading("Verdicts", "-")
    out += paragraph("Each line of signoff's spec/table.md of each run, as written there.")
    lines = [[escape(run.folder)] + [escape(cell) for cell in cells] for run in record.runs for cells in run.table]
    if not lines:
        return out + paragraph("No run has a row of the configuration, so the figures are listed under "
                               "Printed figures only.")
    return out + list_table(["Run", "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"],
                            lines, [14, 24, 10, 8, 5, 11, 8, 8, 12])


def render_values(record):
    out = heading("Values", "-")
    out += paragraph("Each line of signoff's spec/values.csv of each run, as written there.")
    lines = [[escape(run.folder)] + [escape(cell) for cell in fields] for run in record.runs for fields in run.values]
    if not lines:
        return out + paragraph("No run wrote a value of a row.")
    return out + list_table(["Run", "Row", "Where", "Value", "Unit", "Netlist"], lines, [22, 16, 22, 14, 8, 18])


def render_figures(record):
    out = heading("Printed figures", "-")
    out += paragraph("Every figure line that signoff printed for each run, rows or not.")
    lines = [[escape(run.folder), escape(where), escape(figures)] for run in record.runs
             for where, figures in run.figures]
    if not lines:
        return out + paragraph("No run printed a figure.")
    return out + list_table(["Run", "Where", "Figures"], lines, [25, 20, 55])


# configuration

def load_corners(path, root, seen=()):
    """Corners by name from a configuration and the files it includes."""
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        with open(os.path.join(root, path), "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}")
    corners = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners.update(load_corners(include, root, seen + (path,)))
    corners.update((corner.get("name", ""), corner) for corner in data.get("corner", []))
    return corners


def read_source(path):
    """The revision that git described when the runs started, or '' where it was not recorded."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError:
        return ""
    return words[0] if len(words) == 1 and words[0] != "unknown" else ""


def main(arguments):
    parser = argparse.ArgumentParser(prog="record.py", description="write the record of a make target's runs")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--runs", required=True, help="folder that holds BENCH-CORNER runs")
    parser.add_argument("--corners", required=True, help="corners, separated by spaces")
    parser.add_argument("--benches", required=True, help="benches, separated by spaces")
    parser.add_argument("--config", default="bench/records.toml")
    parser.add_argument("--root", default=".", help="folder that configuration paths are relative to")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    corners, benches = options.corners.split(), options.benches.split()
    try:
        if not corners or not benches:
            raise RecordError("no corner or no bench to record")
        corner_table = load_corners(options.config, options.root)
        unknown = [name for name in corners if name not in corner_table]
        if unknown:
            raise RecordError(f"corners not in {options.config}: {', '.join(unknown)}")
    except RecordError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 2

    runs = collect(options.runs, corners, benches)
    text = render(Record(options.kind, options.config, corners, corner_table, benches, runs,
                         read_source(os.path.join(options.runs, "source"))))
    temporary = options.out + ".new"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, options.out)

    failed = [run for run in runs if run.failed]
    print(f"{options.out}: {len(runs)} runs, {len(failed)} failed")
    for run in failed:
        print(f"  {run.folder}: {'; '.join(run.problems)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
