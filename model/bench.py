#!/usr/bin/env python3
"""Command bench of the needlepump model: block runs at the corner, the fit, the model in
Icarus and in Verilator, and its comparison with transistor runs that the fit did not use.

It prints the static figures (agreement_pp, worst_pct), the step comparison (gain_pct,
step_fc), the loop figures (spo_ps, lock_us) and, at the typical corner, the pull
comparison (pull_pct). --full fits the whole step table, compares it more widely, runs
the pull at every corner and fits and compares the wake after EN. Two short parts serve
the planted faults: --static runs only what the static figures need, and --between V
fits the two rows of the step table around V and compares the model there."""

import argparse
import concurrent.futures
import fcntl
import functools
import hashlib
import os
import shutil
import re
import subprocess
import sys
import threading
import time

MODEL = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, MODEL)

import fit  # noqa: E402
import hdl  # noqa: E402

ROOT = os.path.dirname(MODEL)

PERIOD = 20e-9
FIRST_EDGE = 5e-9
EDGE = 100e-12
WINDOW_LEAD = 5e-9

# step runs: a cycle to settle from the operating point, two in-phase reference cycles,
# then the short steps, each with a cycle for its tail, and the long steps, each after an
# in-phase reference cycle of its own and with two cycles for its tail. A step of 100 ps
# or more leaves about 0.3 fC in the next cycle and 0.08 fC in the one after (typical,
# 1 ns). Q0 is the mean of the reference cycles, because single cycles scatter by about
# 0.03 fC, three times over in the window of a long step
SETTLE = 1
REFERENCE = 2
LONG_GAP = 2
SHORT_GAP = 1
SHORT_STEP_S = 100e-12


def gaps(steps):
    return [SHORT_GAP if abs(step) < SHORT_STEP_S else LONG_GAP for step in steps]


def run_order(steps):
    """Short steps first, whose tail cycles lead clean into the next step, then the long ones."""
    return sorted(steps, key=lambda step: (abs(step) >= SHORT_STEP_S, step))

# the charge of a long step moves by 0.5 fC between 1.3 V and 1.8 V, where op1 hands
# over from one input pair to the other, and bends near both ends of the range, so the
# whole table has a row every 0.2 V. CI fits the rows on either side of its three
# comparison voltages; make model-record fits and compares the whole table
FULL_FIT_V = [round(0.7 + 0.2 * step, 6) for step in range(9)]
COMPARE_V = [0.8, 1.6, 2.2]
FIT_STEPS = [-1000e-12, -50e-12, 50e-12, 1000e-12]
COMPARE_STEPS = FIT_STEPS
FULL_COMPARE_V = [0.8, 1.2, 1.6, 2.2]
FULL_FIT_STEPS = [sign * step * 1e-12 for sign in (-1, 1) for step in (20, 50, 100, 250, 500, 1000)]
FULL_COMPARE_STEPS = [sign * step * 1e-12 for sign in (-1, 1) for step in (30, 75, 175, 375, 750)]
WAKE_FIT_V = [0.7, 1.5, 2.3]
WAKE_COMPARE_V = [1.1, 1.9]

# the static figures take the model's currents from two steps beyond its step table
NEAR_STEP_S = 2e-9
FAR_STEP_S = 3e-9
FINE_V = [round(0.7 + 0.05 * step, 6) for step in range(33)]
STATIC_POINTS = 28
RAMP_V = [round(0.05 * step, 6) for step in range(10)]
RAMP_START_S = 6e-6
RAMP_RATE = 0.05e6

# blind window search to 46 ps: an edge 50 ps after the pair is lost, one 3 ns after is taken
BLIND_LOW_S = 50e-12
BLIND_HIGH_S = 3e-9
BLIND_STEPS = 6

WAKE_CYCLES = 40
WAKE_KEPT = 30
WAKE_SETTLED = 8

# the pull comparison runs bench/top.spice, 2.7 us of the whole circuit, so CI holds it
# at typical alone
PULL_CORNERS = ["typical"]

# the short parts sweep the static currents from 0.5 V up, and leave the blind windows
# out, because no edge of the charge testbench comes within them. CI searches the blind
# windows only where it runs the pull, which is the one comparison that they act in;
# in lock no edge comes within them either. The static part takes
# the in-phase charge and the reset pulse from in-phase runs at the ends of the range,
# and its step table is the static currents times the step, which the static figures
# take no part of
STATIC_IN_PHASE_V = [0.7, 2.3]
STATIC_STEP_S = 1e-9
NO_BLIND = (0.0, 0.0)

LOOP_CYCLES = 2000

# the bench runs at three corners side by side and beside signoff's own runs. Each run
# beyond its first waits for a core that nothing else is running on, because a machine
# with more runs than cores spends more CPU time on each (about 1.3 times at eight runs
# on eight cores, more beyond)
CORES = len(os.sched_getaffinity(0))
PARALLEL = max(1, min(8, CORES))
WAIT_S = 2.0


def runnable():
    """Tasks running or ready to run on the machine, this one left out."""
    try:
        with open("/proc/loadavg") as handle:
            return int(handle.read().split()[3].split("/")[0]) - 1
    except (OSError, ValueError, IndexError):
        return CORES


class Slots:
    """Lets a run start while a core is free, and one run always."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0

    def take(self):
        while True:
            with self.lock:
                if self.running == 0 or runnable() < CORES:
                    self.running += 1
                    return
            time.sleep(WAIT_S)

    def give(self):
        with self.lock:
            self.running -= 1


SLOTS = Slots()

# both simulators round time to 1 fs, which is 0.02 ac at 20 ua
SIMULATOR_CHARGE_C = 1e-19
SIMULATOR_SPO_PS = 0.1


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def fill(template, values):
    with open(os.path.join(MODEL, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", text):
        raise BenchError(f"{template}: a placeholder was left unfilled")
    return text


# transistor runs are kept in build/transistor-runs/ and shared: the short benches and
# the planted faults rerun decks that the whole bench has run already. A run is kept under
# a name made from ngspice's version, its start-up file and the deck, with every file that
# the deck includes, down to the kit's, taken by its contents, so that a changed netlist,
# cell, header or model is a new run, while a fault of the model alone reruns no
# transistors. Full-line comments are left out, and so are the paths of the files
RUNS = os.path.join(ROOT, "build", "transistor-runs")
# .include FILE, and .lib FILE SECTION; a .lib with one word opens a section of its file
INCLUDE = re.compile(r"^(\s*\.(?:include|inc)\s+)(\"[^\"]*\"|'[^']*'|\S+)(.*)$"
                     r"|^(\s*\.lib\s+)(\"[^\"]*\"|'[^']*'|\S+)(\s+\S+.*)$", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+(\S+)\s*$", re.IGNORECASE)


@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice cannot run: {error.strerror}")
    return result.stdout


def file_digest(path, seen):
    """Digest of a file's contents, with its includes resolved in turn."""
    path = os.path.realpath(path)
    if path in seen:
        return seen[path]
    seen[path] = "cycle " + path
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise BenchError(f"{path}, included by a deck, cannot be read: {error.strerror}")
    try:
        text = data.decode()
    except UnicodeDecodeError:
        digest = hashlib.sha256(data).hexdigest()
    else:
        digest = hashlib.sha256(deck_contents(text, os.path.dirname(path), seen).encode()).hexdigest()
    seen[path] = digest
    return digest


def deck_contents(text, folder, seen):
    """A deck's lines without full-line comments, each included file named by its digest."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            start, path, rest = match.groups()[0:3] if match.group(1) else match.groups()[3:6]
            line = start + file_digest(os.path.join(folder, path.strip("\"'")), seen) + rest
        lines.append(line)
    return "\n".join(lines)


def run_key(text, folder):
    """The name of a run: ngspice, its start-up file and the deck with all that it includes."""
    seen = {}
    parts = [ngspice_version()]
    init = os.environ.get("SPICE_USERINIT_DIR")
    if init and os.path.isfile(os.path.join(init, ".spiceinit")):
        with open(os.path.join(init, ".spiceinit")) as handle:
            for line in handle.read().splitlines():
                match = OSDI.match(line)
                if match:
                    parts.append("osdi " + file_digest(match.group(1).strip("\"'"), seen))
                elif "sourcepath" not in line:
                    parts.append(line)
    parts.append(deck_contents(text, folder, seen))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:24]


def run_ngspice(folder, deck):
    log = os.path.join(folder, deck.replace(".spice", ".log"))
    SLOTS.take()
    try:
        started = time.monotonic()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - started
    finally:
        SLOTS.give()
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or "Error" in output or "error:" in output:
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return seconds


def ngspice(folder, deck, text):
    """Run a deck in its folder, or copy in the files of the same run made before. Returns
    the seconds that the run took when it was made."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    key = run_key(text, folder)
    kept = os.path.join(RUNS, key)
    os.makedirs(RUNS, exist_ok=True)
    # one run of each name at a time; another bench that needs it waits and copies it
    with open(kept + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isfile(os.path.join(kept, "seconds")):
            seconds = run_ngspice(folder, deck)
            shutil.rmtree(kept + ".new", ignore_errors=True)
            os.makedirs(kept + ".new")
            for name in os.listdir(folder):
                if os.path.isfile(os.path.join(folder, name)) and name != "kept_run":
                    shutil.copy2(os.path.join(folder, name), kept + ".new")
            with open(os.path.join(kept + ".new", "seconds"), "w") as handle:
                handle.write(f"{seconds!r}\n")
            os.rename(kept + ".new", kept)
            return seconds
        for name in os.listdir(kept):
            if name not in (deck, "seconds"):
                shutil.copy2(os.path.join(kept, name), folder)
        with open(os.path.join(folder, "kept_run"), "w") as handle:
            handle.write(f"copied from {kept}, run {key} made by an earlier bench\n")
        with open(os.path.join(kept, "seconds")) as handle:
            return float(handle.read())


def pwl(edges, stop):
    """PWL points of a clock from its (rise, fall) times, with the bench's 100 ps edges."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    points.append(f"{stop:.6e} 0")
    return " ".join(points)


def cycle_measures(count, start, name):
    """meas and echo lines for the charge of count cycles, windows from 5 ns before each REF edge."""
    lines = []
    for cycle in range(count):
        begin = start + cycle * PERIOD - WINDOW_LEAD
        lines.append(f"meas tran q{cycle} integ i(vsense) from={begin:.6e} to={begin + PERIOD:.6e}")
        lines.append(f'echo "{cycle} $&q{cycle}" >> {name}')
    return "\n".join(lines)


def cycles_of(path, count):
    rows = [(row[0], row[1]) for row in fit.read_rows(path, 2)]
    if len(rows) != count:
        raise BenchError(f"{path}: {len(rows)} cycles written, {count} run")
    return rows


# transistor runs

class Corner:
    def __init__(self, folder, header, cells):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.seconds = {}
        self.names = set()

    def run(self, name, template, values, again=False):
        values = dict(values, HEADER=self.header, CELLS=self.cells, ROOT=ROOT)
        folder = os.path.join(self.folder, name)
        # two runs in one folder would append to each other's data files
        if not again and name in self.names:
            raise BenchError(f"two runs named {name}")
        self.names.add(name)
        self.seconds[name] = ngspice(folder, f"{template}", fill(template, values))
        return folder

    def static(self, low=True):
        """The static currents from vdd down to 0.5 V, and with low, on the ramp below it."""
        vdd = float(environment("SIGNOFF_VDD"))
        ramps = {"RAMP_UP": "", "RAMP_DN": ""}
        for state in ("up", "dn") if low else ():
            lines = ["tran 10n 16u"]
            for index, voltage in enumerate(RAMP_V):
                lines.append(f"meas tran i{index} find i(vout) at={RAMP_START_S + voltage / RAMP_RATE:.6e}")
                lines.append(f'echo "{voltage:.6f} $&i{index}" >> static_{state}_low.dat')
            ramps[f"RAMP_{state.upper()}"] = "\n".join(lines)
        folder = self.run("static", "static.spice",
                          dict(ramps, VDD=f"{vdd:.6g}", STEP=f"{(vdd - 0.5) / STATIC_POINTS:.9g}"))

        def sweep(name):
            return sorted((row[0], row[1]) for row in fit.read_rows(os.path.join(folder, name), 2))

        up, down = sweep("static_up_high.dat"), sweep("static_dn_high.dat")
        if low:
            up, down = sweep("static_up_low.dat") + up, sweep("static_dn_low.dat") + down
        wide = fit.static_currents(up, down)
        fine = fit.static_currents(sweep("static_up_fine.dat"), sweep("static_dn_fine.dat"))
        return wide, fine

    def steps(self, voltage, steps):
        steps = run_order(steps)
        delays, references, _ = fit.step_schedule(SETTLE, REFERENCE, steps, gaps(steps), SHORT_STEP_S)
        stop = FIRST_EDGE + len(delays) * PERIOD
        edges = [(FIRST_EDGE + k * PERIOD + delay, FIRST_EDGE + k * PERIOD + PERIOD / 2)
                 for k, delay in enumerate(delays)]
        name = f"steps_{voltage:.2f}"
        folder = self.run(name, "steps.spice", {
            "VOUT": voltage, "FB": pwl(edges, stop), "STOP": f"{stop:.6e}",
            "MEASURES": cycle_measures(len(delays), FIRST_EDGE, "steps.dat"),
            "PULSE": f"{FIRST_EDGE + references[0] * PERIOD - WINDOW_LEAD:.6e}",
        })
        q0, excess = fit.step_run(cycles_of(os.path.join(folder, "steps.dat"), len(delays)),
                                  SETTLE, REFERENCE, steps, gaps(steps), SHORT_STEP_S)
        pulse = fit.read_named(os.path.join(folder, "steps_pulse.dat"))
        for key in ("width_up", "width_dn"):
            if key not in pulse:
                raise BenchError(f"{folder}: no {key}")
        return {"q0": q0, "excess": excess, "cycles": len(delays),
                "width": fit.reset_pulse(pulse["width_up"], pulse["width_dn"])}

    def blind(self, lost):
        """Blind window of REF (lost = "ref") or FB after a pair that the other input completes."""
        other = "fb" if lost == "ref" else "ref"
        flag = "up" if lost == "ref" else "dn"
        first_rise = 2e-9
        second_rise = first_rise + 2e-9

        def taken(gap):
            again = second_rise + gap
            stop = again + 2e-9
            edges = {lost: [(first_rise, first_rise + 1e-9), (again, stop - 0.2e-9)],
                     other: [(second_rise, second_rise + 4e-9)]}
            folder = self.run(f"blind_{lost}", "blind.spice", {
                "REF": pwl(edges["ref"], stop), "FB": pwl(edges["fb"], stop), "GAP": f"{gap * 1e12:.1f} ps",
                "FLAG": flag, "PROBE": f"{again + 1.5e-9:.6e}", "STOP": f"{stop:.6e}",
            }, again=True)
            values = fit.read_named(os.path.join(folder, "blind.dat"))
            for key in ("flag_v", "vdd_v"):
                if key not in values:
                    raise BenchError(f"{folder}: no {key}")
            return values["flag_v"] > values["vdd_v"] / 2

        return fit.threshold(taken, BLIND_LOW_S, BLIND_HIGH_S, BLIND_STEPS)

    def wake(self, voltage):
        lead = 10e-9
        first = 10e-9 + lead
        folder = self.run(f"wake_{voltage:.1f}", "wake.spice", {
            "VOUT": voltage, "STOP": f"{first + WAKE_CYCLES * PERIOD - WINDOW_LEAD:.6e}",
            "MEASURES": cycle_measures(WAKE_CYCLES, first, "wake.dat"),
        })
        return cycles_of(os.path.join(folder, "wake.dat"), WAKE_CYCLES)

    def pull(self):
        """bench/top.spice on this corner's netlist: its stimulus, filter and windows."""
        with open(os.path.join(ROOT, "bench", "top.spice")) as handle:
            lines = handle.read().splitlines()
        text = [lines[0], f".include {self.header}", f".include {self.cells}"]
        for line in lines[1:]:
            match = re.match(r"\.include (netlist|bench)/(\S+)$", line)
            text.append(f".include {ROOT}/{match.group(1)}/{match.group(2)}" if match else line)
        folder = os.path.join(self.folder, "pull")
        self.seconds["pull"] = ngspice(folder, "top.spice", "\n".join(text) + "\n")
        values = fit.read_named(os.path.join(folder, "top.dat"))
        for key in ("charge_slow_c", "charge_fast_c", "window_s"):
            if key not in values:
                raise BenchError(f"{folder}: no {key}")
        return fit.pull_currents(values["charge_slow_c"], values["charge_fast_c"], values["window_s"])


def parallel(jobs):
    """Run {name: callable} on PARALLEL threads, each callable one ngspice run at a time."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(job): name for name, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


# model runs

def model_run(folder, simulator, bench, tables, args):
    stdout, seconds = hdl.run(simulator, os.path.join(folder, f"{bench}_{simulator}"),
                              [os.path.join(MODEL, "needlepump.sv"), os.path.join(MODEL, f"{bench}.sv")],
                              bench, [f"+tables={tables}"] + args)
    return stdout, seconds


def model_charges(folder, simulator, tables, points):
    """Mean charge per cycle of the model at each (v, delay in s)."""
    path = os.path.join(folder, f"points_{simulator}.txt")
    with open(path, "w") as handle:
        for voltage, delay in points:
            handle.write(f"{voltage:.6f} {delay * 1e9:.6f}\n")
    out = os.path.join(folder, f"charges_{simulator}.dat")
    model_run(folder, simulator, "charge_tb", tables, [f"+points={path}", f"+out={out}"])
    rows = fit.read_rows(out, 3)
    if len(rows) != len(points):
        raise BenchError(f"{out}: {len(rows)} points returned, {len(points)} asked")
    return [(voltage, delay_ns * 1e-9, charge) for voltage, delay_ns, charge in rows]


def model_loop(folder, simulator, tables):
    stdout, seconds = model_run(folder, simulator, "loop", tables, [f"+cycles={LOOP_CYCLES}"])
    figures = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("spo_ps", "lock_us", "vout_v", "cycles"):
            figures[fields[0]] = fit.number(fields[2], f"{simulator} loop")
    for name in ("spo_ps", "lock_us", "vout_v", "cycles"):
        if name not in figures:
            raise BenchError(f"the {simulator} loop printed no {name}")
    if round(figures["cycles"]) != LOOP_CYCLES:
        raise BenchError(f"the {simulator} loop ran {figures['cycles']:g} cycles, not {LOOP_CYCLES}")
    figures["seconds_per_cycle"] = seconds / LOOP_CYCLES
    return figures


def model_pull(folder, simulator, tables):
    out = os.path.join(folder, f"pull_{simulator}.dat")
    model_run(folder, simulator, "pull_tb", tables, [f"+out={out}"])
    values = fit.read_named(out)
    for key in ("charge_slow_c", "charge_fast_c", "window_s"):
        if key not in values:
            raise BenchError(f"{out}: no {key}")
    return fit.pull_currents(values["charge_slow_c"], values["charge_fast_c"], values["window_s"])


def model_wake(folder, simulator, tables, voltage):
    out = os.path.join(folder, f"wake_{simulator}_{voltage:.1f}.dat")
    model_run(folder, simulator, "wake_tb", tables,
              [f"+vout={voltage}", f"+cycles={WAKE_CYCLES}", f"+out={out}"])
    return cycles_of(out, WAKE_CYCLES)


# figures

def model_excess(charges, voltage, steps):
    """Q0 and the excess of each step of the model at one voltage, in the windows of the
    transistor runs; the model's cycles carry no tail, so the excess is Q(D) - Q0."""
    per_cycle = {round(delay * 1e15): charge for v, delay, charge in charges if abs(v - voltage) < 1e-6}
    if 0 not in per_cycle:
        raise BenchError(f"the model has no in-phase charge at {voltage} V")
    q0 = per_cycle[0]
    excess = []
    for step, gap in zip(steps, gaps(steps)):
        key = round(step * 1e15)
        if key not in per_cycle:
            raise BenchError(f"the model has no charge at {voltage} V and {step * 1e12:.0f} ps")
        excess.append((step, per_cycle[key] - q0, 1 + gap))
    return q0, excess


def step_figures(charges, compare, steps):
    """Worst gain difference in % of 20 uA, worst step charge difference in C, worst
    difference of the short steps' gain in % of 20 uA and worst Q0 difference in C, over
    the comparison voltages."""
    gain = charge = short = in_phase = 0.0
    for voltage, run in compare.items():
        q0, excess = model_excess(charges, voltage, steps)
        gain = max(gain, fit.gain_difference_pct(fit.slope_rows(excess), fit.slope_rows(run["excess"])))
        charge = max(charge, fit.step_charge_difference(excess, run["excess"]))
        short = max(short, fit.short_step_gain_pct(excess, run["excess"], SHORT_STEP_S))
        in_phase = max(in_phase, abs(q0 - run["q0"]))
    return gain, charge, short, in_phase


def static_points():
    return [(voltage, delay) for voltage in FINE_V
            for delay in (-FAR_STEP_S, -NEAR_STEP_S, NEAR_STEP_S, FAR_STEP_S)]


def compare_points(compare, steps):
    return [(voltage, delay) for voltage in compare for delay in [0.0] + list(steps)]


def around(voltage):
    """The two voltages of the fit's grid on either side of voltage, which must lie between them."""
    below = [each for each in FULL_FIT_V if each < voltage - 1e-6]
    above = [each for each in FULL_FIT_V if each > voltage + 1e-6]
    if not below or not above:
        raise BenchError(f"{voltage} V is not between two rows of the table, {FULL_FIT_V[0]} V to {FULL_FIT_V[-1]} V")
    return [below[-1], above[0]]


def main():
    parser = argparse.ArgumentParser()
    part = parser.add_mutually_exclusive_group()
    part.add_argument("--full", action="store_true", help="the whole step table, the pull and the wake")
    part.add_argument("--static", action="store_true", help="the static figures alone")
    part.add_argument("--between", type=float, metavar="V", help="the step comparison at V alone")
    options = parser.parse_args()
    short = options.static or options.between is not None

    folder = environment("SIGNOFF_DIR")
    corner = Corner(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    fit_steps = sorted(FULL_FIT_STEPS if options.full else FIT_STEPS)
    compare_steps = sorted(FULL_COMPARE_STEPS if options.full else COMPARE_STEPS)
    compare_v = FULL_COMPARE_V if options.full else COMPARE_V
    fit_v = FULL_FIT_V if options.full else sorted({row for voltage in compare_v for row in around(voltage)})
    if options.static:
        fit_v, fit_steps, compare_v = STATIC_IN_PHASE_V, [], []
    elif options.between is not None:
        fit_v, compare_v = around(options.between), [options.between]
    pull = options.full or (not short and environment("SIGNOFF_CORNER") in PULL_CORNERS)

    # transistor runs, independent of each other, the longest first
    jobs = {"pull": corner.pull} if pull else {}
    jobs["static"] = lambda: corner.static(low=not short)
    if pull:
        jobs["blind_ref"] = lambda: corner.blind("ref")
        jobs["blind_fb"] = lambda: corner.blind("fb")
    for voltage in fit_v:
        jobs[("fit", voltage)] = lambda voltage=voltage: corner.steps(voltage, fit_steps)
    for voltage in compare_v:
        jobs[("compare", voltage)] = lambda voltage=voltage: corner.steps(voltage, compare_steps)
    wake_v = WAKE_FIT_V + WAKE_COMPARE_V if options.full else []
    for voltage in wake_v:
        jobs[("wake", voltage)] = lambda voltage=voltage: corner.wake(voltage)
    results = parallel(jobs)

    # fit
    wide, fine = results["static"]
    fitted = {voltage: results[("fit", voltage)] for voltage in fit_v}
    width = sum(run["width"] for run in fitted.values()) / len(fitted)
    blind = (results["blind_ref"], results["blind_fb"]) if pull else NO_BLIND
    in_phase = [(voltage, run["q0"]) for voltage, run in fitted.items()]
    if options.static:
        steps = [-STATIC_STEP_S, STATIC_STEP_S]
        step_rows = [(voltage, [-down * STATIC_STEP_S, up * STATIC_STEP_S]) for voltage, up, down in wide]
    else:
        steps, step_rows = fit.step_table({voltage: run["excess"] for voltage, run in fitted.items()})
    wake = []
    if options.full:
        for voltage in WAKE_FIT_V:
            _, excess = fit.wake_excess(results[("wake", voltage)], WAKE_KEPT, WAKE_SETTLED)
            wake.append((voltage, excess))
    tables = os.path.join(folder, "tables.txt")
    fit.write_tables(tables, width, blind, wide, in_phase, steps, step_rows, wake)

    print(f"reset_ns = {width * 1e9:.6g}")
    if pull:
        print(f"blind_ref_ns = {blind[0] * 1e9:.6g}")
        print(f"blind_fb_ns = {blind[1] * 1e9:.6g}")

    simulators = ("icarus", "verilator")
    compare = {voltage: results[("compare", voltage)] for voltage in compare_v}
    points = ([] if options.between is not None else static_points()) + compare_points(compare_v, compare_steps)
    transistor_curve = fit.mismatch_curve(fine)
    figures = {}
    charges = {}
    for simulator in simulators:
        charges[simulator] = model_charges(folder, simulator, tables, points)
        figures[simulator] = {}
        if options.between is None:
            currents = fit.model_currents([row for row in charges[simulator] if abs(row[1]) >= NEAR_STEP_S - 1e-15],
                                          NEAR_STEP_S, FAR_STEP_S)
            model_curve = fit.mismatch_curve(currents)
            figures[simulator]["agreement_pp"] = fit.agreement_pp(model_curve, transistor_curve)
            figures[simulator]["worst_pct"] = fit.worst(model_curve)
        if compare:
            gain, step_charge, short_gain, in_phase_charge = step_figures(charges[simulator], compare, compare_steps)
            figures[simulator].update({"gain_pct": gain, "step_fc": step_charge * 1e15,
                                       "short_gain_pct": short_gain, "q0_fc": in_phase_charge * 1e15})
        if not short:
            figures[simulator].update(model_loop(folder, simulator, tables))
    simulator_charge = fit.simulators_differ(charges["icarus"], charges["verilator"], SIMULATOR_CHARGE_C)
    if not short:
        simulator_spo = abs(figures["icarus"]["spo_ps"] - figures["verilator"]["spo_ps"])
        if simulator_spo > SIMULATOR_SPO_PS:
            raise BenchError(f"Icarus and Verilator differ by {simulator_spo:.3g} ps in static phase offset")

    both = figures.values()
    for name in ("agreement_pp", "worst_pct", "gain_pct", "step_fc", "short_gain_pct", "q0_fc"):
        if name in figures["icarus"]:
            print(f"{name} = {max(each[name] for each in both):.6g}")
    if not short:
        print(f"spo_ps = {figures['icarus']['spo_ps']:.6g}")
        print(f"lock_us = {figures['icarus']['lock_us']:.6g}")
    if options.between is None:
        print(f"transistor_worst_pct = {fit.worst(transistor_curve):.6g}")
    print(f"simulators_fc = {simulator_charge * 1e15:.6g}")
    if not short:
        cycle_seconds = corner.seconds["steps_1.50"] / fitted[1.5]["cycles"]
        for simulator in simulators:
            print(f"speed_{simulator} = {cycle_seconds / figures[simulator]['seconds_per_cycle']:.6g}")

    if pull:
        transistors = results["pull"]
        pulls = {simulator: model_pull(folder, simulator, tables) for simulator in simulators}
        worst = max(fit.pull_difference_pct(pulls[simulator], transistors) for simulator in simulators)
        print(f"pull_pct = {worst:.6g}")
        print(f"pull_slow_ua = {transistors[0] * 1e6:.6g}")
        print(f"pull_fast_ua = {transistors[1] * 1e6:.6g}")
        print(f"model_pull_slow_ua = {pulls['icarus'][0] * 1e6:.6g}")
        print(f"model_pull_fast_ua = {pulls['icarus'][1] * 1e6:.6g}")

    if options.full:
        worst = 0.0
        for voltage in WAKE_COMPARE_V:
            q0, transistor = fit.wake_excess(results[("wake", voltage)], WAKE_KEPT, WAKE_SETTLED)
            for simulator in simulators:
                _, model = fit.wake_excess(model_wake(folder, simulator, tables, voltage), WAKE_KEPT, WAKE_SETTLED)
                worst = max(worst, max(abs(m - t) for m, t in zip(model, transistor)))
            largest = max(transistor, key=abs)
            print(f"wake_largest_{voltage:.1f}_fc = {largest * 1e15:.6g}")
        print(f"wake_fc = {worst * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, hdl.SimulatorError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
