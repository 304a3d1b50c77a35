"""Compile and run SystemVerilog testbenches in Icarus Verilog and Verilator."""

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


def run_verilator(workdir, sources, top, args=None, timeout=None):
    """Build and run one testbench, and return its stdout and the seconds of the run alone."""
    verilator = _tool("verilator")
    os.makedirs(workdir, exist_ok=True)
    objects = os.path.join(os.path.abspath(workdir), "obj_" + top)

    build_command = ([verilator] + VERILATOR_FLAGS
                     + ["--Mdir", objects, "--top-module", top]
                     + [os.path.abspath(path) for path in sources])
    _, log = _call(build_command, workdir, timeout, "verilator")
    _show_warnings(log)
    binary = os.path.join(objects, "V" + top)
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
