#!/usr/bin/env python3
"""CPU cost of a CI run, bench by bench, from the process times of every process that it started.

trace runs a command and samples /proc until it ends, keeping each process's command,
folder, signoff run folder and the last CPU time seen; table sums a trace by
configuration and bench, or fault, check, unit tests and the rest."""

import argparse
import json
import os
import re
import subprocess
import sys
import time


class CostError(Exception):
    pass


TICK = os.sysconf("SC_CLK_TCK")
MARK = "NEEDLEPUMP_COST_TRACE"


# trace

def sample(pid):
    """(start in clock ticks, parent, CPU seconds) of a live process."""
    with open(f"/proc/{pid}/stat") as handle:
        stat = handle.read()
    fields = stat[stat.rindex(")") + 2:].split()
    return int(fields[19]), int(fields[1]), (int(fields[11]) + int(fields[12])) / TICK


def environment(pid):
    with open(f"/proc/{pid}/environ", "rb") as handle:
        pairs = [entry.split(b"=", 1) for entry in handle.read().split(b"\0") if b"=" in entry]
    return {key.decode(errors="replace"): value.decode(errors="replace") for key, value in pairs}


def describe(pid, token):
    """The record of a new process, or None for one that the traced command did not start."""
    variables = environment(pid)
    if variables.get(MARK) != token:
        return None
    with open(f"/proc/{pid}/cmdline", "rb") as handle:
        command = handle.read().replace(b"\0", b" ").decode(errors="replace").strip()
    return {"command": command, "folder": os.readlink(f"/proc/{pid}/cwd"),
            "run": variables.get("SIGNOFF_DIR", ""), "unit": "PYTEST_CURRENT_TEST" in variables}


def trace(out, command, period):
    """Run command and sample its processes until it ends. A process that lives for less
    than one period may be missed, and the last part of a period of each is lost."""
    token = f"{os.getpid()}-{time.time_ns()}"
    seen, skipped = {}, set()
    started = time.monotonic()
    child = subprocess.Popen(command, env=os.environ | {MARK: token})
    while True:
        done = child.poll() is not None
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            pid = int(entry)
            try:
                start, parent, cpu = sample(pid)
                key = (pid, start)
                if key in skipped:
                    continue
                if key not in seen:
                    record = describe(pid, token)
                    if record is None:
                        skipped.add(key)
                        continue
                    seen[key] = dict(record, pid=pid, start=start, parent=parent, cpu=cpu)
                seen[key]["cpu"] = max(seen[key]["cpu"], cpu)
            except (OSError, ValueError, IndexError):
                continue
        if done:
            break
        time.sleep(period)
    with open(out, "w") as handle:
        json.dump({"seconds": time.monotonic() - started, "status": child.returncode,
                   "processes": list(seen.values())}, handle)
    return child.returncode


# table

def read_trace(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise CostError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise CostError(f"{path}: not a trace: {error}")
    if not isinstance(data, dict) or not isinstance(data.get("processes"), list):
        raise CostError(f"{path}: no process list")
    if not isinstance(data.get("seconds"), (int, float)):
        raise CostError(f"{path}: no wall time")
    for number, process in enumerate(data["processes"]):
        if not isinstance(process, dict):
            raise CostError(f"{path}: process {number} is not a record")
        for key, kind in (("command", str), ("folder", str), ("run", str), ("unit", bool), ("cpu", (int, float))):
            if not isinstance(process.get(key), kind) or (kind != bool and isinstance(process.get(key), bool)):
                raise CostError(f"{path}: process {number} has no {key}")
        if not process["cpu"] >= 0:
            raise CostError(f"{path}: process {number} has a negative CPU time")
    return data


def place(path, root):
    """(configuration, part, run folder) of a folder under ROOT/build/signoff, or None. The
    part is a bench, 'fault NAME' or a check; a run folder is one point of a bench."""
    prefix = os.path.join(root, "build", "signoff") + os.sep
    if not path.startswith(prefix):
        return None
    parts = path[len(prefix):].split(os.sep)
    config = parts[0]
    if len(parts) >= 3 and parts[1] == "faults":
        return config, f"fault {parts[2]}", None
    if len(parts) >= 3 and parts[1] == "spec":
        return config, parts[2], parts[3] if len(parts) >= 4 else None
    return config, parts[1] if len(parts) >= 2 else "signoff", None


def group_of(process, root):
    """(configuration, part) and the run folder of one process, or None."""
    found = place(process["folder"], root) or place(process["run"], root)
    if found:
        return found[:2], found[2]
    if process["unit"] or "pytest" in process["command"]:
        return ("tests", "unit tests"), None
    if re.search(r"\bmagic\b.*\blayout/\w+\.tcl", process["command"]):
        return ("layout", "make layout"), None
    return ("other", "signoff, make, pip and shells"), None


def groups(processes, root):
    """{(configuration, part): (CPU seconds, ngspice runs)}."""
    totals = {}
    for process in processes:
        group, _ = group_of(process, root)
        seconds, runs = totals.get(group, (0.0, 0))
        is_run = re.match(r"(\S*/)?ngspice\s", process["command"] + " ") is not None
        totals[group] = (seconds + process["cpu"], runs + is_run)
    return totals


def table(data, root):
    totals = groups(data["processes"], root)
    rows = sorted(totals.items(), key=lambda item: (-item[1][0], item[0]))
    lines = [f"{'configuration':<14} {'part':<40} {'runs':>5} {'CPU s':>8} {'per run':>8}"]
    for (config, part), (seconds, runs) in rows:
        each = f"{seconds / runs:.0f}" if runs else "-"
        lines.append(f"{config:<14} {part:<40} {runs or '-':>5} {seconds:>8.0f} {each:>8}")
    whole = sum(seconds for seconds, _ in totals.values())
    lines.append(f"{'all':<14} {'':<40} {'':>5} {whole:>8.0f}   in {data['seconds']:.0f} s of wall time")
    return "\n".join(lines)


def main(arguments):
    command = []
    if "--" in arguments:
        split = arguments.index("--")
        arguments, command = arguments[:split], arguments[split + 1:]
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="what", required=True)
    run = commands.add_parser("trace", help="run the command after -- and trace its processes")
    run.add_argument("out")
    run.add_argument("--period", type=float, default=0.2)
    summary = commands.add_parser("table", help="CPU seconds of a trace by bench")
    summary.add_argument("trace")
    summary.add_argument("--root", default=".")
    options = parser.parse_args(arguments)
    try:
        if options.what == "trace":
            if not command:
                raise CostError("no command to trace")
            return trace(options.out, command, options.period)
        print(table(read_trace(options.trace), os.path.abspath(options.root)))
        return 0
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
