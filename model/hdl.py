"""Compile and run SystemVerilog testbenches in Icarus Verilog and Verilator."""

import fcntl
import glob
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time

MODEL = os.path.dirname(os.path.abspath(__file__))

# lines that Icarus and Verilator print for $fatal, $error and runtime faults
FAULT = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR|%Fatal|%Error|\[\d+\] %Fatal|\[\d+\] %Error)\b", re.MULTILINE)

# delays computed at run time need --sched-zero-delay, without which Verilator
# stops on its ZERODLY warning
VERILATOR_FLAGS = ["--binary", "--timing", "--sched-zero-delay", "-j", "1", "-I" + MODEL]

# a Verilator build takes about 20 s of CPU, and the tables are read at run time, so
# every bench and test that runs the same sources shares one build, kept under a name
# made from everything that goes into it
VERILATOR_BUILDS = os.path.join(os.path.dirname(MODEL), "build", "verilator")


class SimulatorError(RuntimeError):
    pass


def source(name):
    return os.path.join(MODEL, name)


def plusargs(values):
    """Plusargs from a dict, or from a list of ready '+name=value' strings."""
    if values is None:
        return []
    if isinstance(values, dict):
        return ["+%s=%s" % (key, value) for key, value in values.items()]
    return [str(value) for value in values]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulatorError("%s is not installed" % name)
    return path


def _call(command, workdir, timeout, what):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulatorError("%s timed out after %g s: %s"
                             % (what, timeout, " ".join(command))) from error
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulatorError("%s failed with exit status %d: %s\n%s"
                             % (what, result.returncode, " ".join(command), log))
    return result, log


def _check_run(result, log, command):
    if FAULT.search(log):
        raise SimulatorError("simulation reported an error: %s\n%s" % (" ".join(command), log))
    return result.stdout


def _show_warnings(log):
    lines = [line for line in log.splitlines() if "warning" in line.lower()]
    if lines:
        print("\n".join(lines), file=sys.stderr)


def run_icarus(workdir, sources, top, args=None, timeout=None):
    """Compile and run one testbench, and return its stdout and the seconds of the run alone."""
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(os.path.abspath(workdir), top + ".vvp")

    compile_command = ([iverilog, "-g2012", "-I", MODEL, "-s", top, "-o", image]
                       + [os.path.abspath(path) for path in sources])
    _, log = _call(compile_command, workdir, timeout, "iverilog")
    _show_warnings(log)

    run_command = [vvp, "-n", image] + plusargs(args)
    start = time.perf_counter()
    result, log = _call(run_command, workdir, timeout, "vvp")
    seconds = time.perf_counter() - start
    stdout = _check_run(result, log, run_command)
    return stdout, seconds


def _build_key(verilator, sources, top):
    """A name for one build: Verilator's version and settings, the top module and the
    contents of the sources and of every file that an `include can reach."""
    digest = hashlib.sha256()
    version = subprocess.run([verilator, "-V"], capture_output=True, text=True)
    digest.update(version.stdout.encode())
    digest.update(" ".join(VERILATOR_FLAGS[:-1] + [top]).encode())
    sources = [os.path.abspath(path) for path in sources]
    folders = sorted({MODEL} | {os.path.dirname(path) for path in sources})
    includes = sorted(path for folder in folders for pattern in ("*.svh", "*.vh")
                      for path in glob.glob(os.path.join(folder, pattern)))
    for path in sources + includes:
        with open(path, "rb") as handle:
            digest.update(os.path.basename(path).encode() + b"\0" + handle.read() + b"\0")
    return digest.hexdigest()[:20]


def run_verilator(workdir, sources, top, args=None, timeout=None):
    """Build (or take the shared build of) one testbench and run it, and return its stdout
    and the seconds of the run alone."""
    verilator = _tool("verilator")
    os.makedirs(workdir, exist_ok=True)
    build = os.path.join(VERILATOR_BUILDS, _build_key(verilator, sources, top))
    os.makedirs(build, exist_ok=True)
    objects = os.path.join(build, "obj_" + top)
    binary = os.path.join(objects, "V" + top)

    # one build at a time for each name; the others wait for it and take it
    with open(os.path.join(build, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isfile(binary):
            build_command = ([verilator] + VERILATOR_FLAGS
                             + ["--Mdir", objects, "--top-module", top]
                             + [os.path.abspath(path) for path in sources])
            _, log = _call(build_command, workdir, timeout, "verilator")
            _show_warnings(log)
            if not os.path.isfile(binary):
                raise SimulatorError("verilator built no %s\n%s" % (binary, log))

    run_command = [binary] + plusargs(args)
    start = time.perf_counter()
    result, log = _call(run_command, workdir, timeout, "V" + top)
    seconds = time.perf_counter() - start
    stdout = _check_run(result, log, run_command)
    return stdout, seconds


SIMULATORS = {"icarus": run_icarus, "verilator": run_verilator}


def run(simulator, workdir, sources, top, args=None, timeout=None):
    if simulator not in SIMULATORS:
        raise SimulatorError("unknown simulator %r, expected one of %s"
                             % (simulator, ", ".join(SIMULATORS)))
    return SIMULATORS[simulator](workdir, sources, top, args, timeout)
