#!/usr/bin/env python3
"""Command bench of the needlepump model: block runs at the corner, the fit, and the model
in Icarus and in Verilator. Prints agreement_pp, worst_pct, spo_ps and their companions."""

import os
import re
import subprocess
import sys
import time

MODEL = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, MODEL)

import fit  # noqa: E402
import hdl  # noqa: E402

ROOT = os.path.dirname(MODEL)

IN_PHASE_V = [0.7, 1.1, 1.5, 1.9, 2.3]
IN_PHASE_CYCLES = 6
SETTLE_CYCLES = 3
PHASE_STEP_S = 1e-9
FINE_V = [round(0.7 + 0.05 * step, 6) for step in range(33)]
LOOP_CYCLES = 2000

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


def write_deck(template, path, values):
    with open(os.path.join(MODEL, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", text):
        raise BenchError(f"{template}: a placeholder was left unfilled")
    with open(path, "w") as handle:
        handle.write(text)


def ngspice(folder, deck):
    log = os.path.join(folder, deck.replace(".spice", ".log"))
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return seconds


def block_runs(folder, header, cells):
    """Static sweeps and in-phase transients of the transistor netlist; returns the table inputs."""
    write_deck("static.spice", os.path.join(folder, "static.spice"), {"HEADER": header, "CELLS": cells})
    ngspice(folder, "static.spice")

    def sweep(name):
        return [(row[0], row[1]) for row in fit.read_rows(os.path.join(folder, name), 2)]

    coarse = fit.static_currents(sweep("static_up_coarse.dat"), sweep("static_dn_coarse.dat"))
    fine = fit.static_currents(sweep("static_up_fine.dat"), sweep("static_dn_fine.dat"))

    in_phase = []
    widths = []
    seconds_per_cycle = None
    for voltage in IN_PHASE_V:
        run = os.path.join(folder, f"inphase_{voltage:.1f}")
        os.makedirs(run, exist_ok=True)
        write_deck("inphase.spice", os.path.join(run, "inphase.spice"), {
            "HEADER": header, "CELLS": cells, "ROOT": ROOT, "VOUT": voltage,
            "STOP": f"{5 + 20 * IN_PHASE_CYCLES}n", "CYCLES": IN_PHASE_CYCLES,
        })
        seconds = ngspice(run, "inphase.spice")
        cycles = [(row[0], row[1]) for row in fit.read_rows(os.path.join(run, "inphase_cycles.dat"), 2)]
        if len(cycles) != IN_PHASE_CYCLES:
            raise BenchError(f"{run}: {len(cycles)} cycles written, {IN_PHASE_CYCLES} run")
        in_phase.append((voltage, fit.settled_charge(cycles, SETTLE_CYCLES)))
        pulse = fit.read_named(os.path.join(run, "inphase_pulse.dat"))
        for name in ("width_up", "width_dn"):
            if name not in pulse:
                raise BenchError(f"{run}: no {name}")
        widths.append(fit.reset_pulse(pulse["width_up"], pulse["width_dn"]))
        if voltage == 1.5:
            seconds_per_cycle = seconds / IN_PHASE_CYCLES
    return coarse, fine, in_phase, sum(widths) / len(widths), seconds_per_cycle


def model_charges(folder, simulator, tables, points):
    out = os.path.join(folder, f"charges_{simulator}.dat")
    hdl.run(simulator, os.path.join(folder, f"charge_{simulator}"),
            [os.path.join(MODEL, "needlepump.sv"), os.path.join(MODEL, "charge_tb.sv")], "charge_tb",
            [f"+tables={tables}", f"+points={points}", f"+out={out}"])
    rows = fit.read_rows(out, 3)
    return [(voltage, delay_ns * 1e-9, charge) for voltage, delay_ns, charge in rows]


def model_loop(folder, simulator, tables):
    stdout, seconds = hdl.run(simulator, os.path.join(folder, f"loop_{simulator}"),
                              [os.path.join(MODEL, "needlepump.sv"), os.path.join(MODEL, "loop.sv")], "loop",
                              [f"+tables={tables}", f"+cycles={LOOP_CYCLES}"])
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


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")

    coarse, fine, in_phase, width, transistor_seconds = block_runs(folder, header, cells)
    tables = os.path.join(folder, "tables.txt")
    fit.write_tables(tables, width, coarse, in_phase)

    points = os.path.join(folder, "points.txt")
    with open(points, "w") as handle:
        for voltage in FINE_V:
            for delay_ns in (-PHASE_STEP_S * 1e9, 0.0, PHASE_STEP_S * 1e9):
                handle.write(f"{voltage:.6f} {delay_ns:.6f}\n")

    transistor_curve = fit.mismatch_curve(fine)
    figures = {}
    charges = {}
    for simulator in ("icarus", "verilator"):
        charges[simulator] = model_charges(folder, simulator, tables, points)
        model_curve = fit.mismatch_curve(fit.model_currents(charges[simulator], PHASE_STEP_S))
        figures[simulator] = {
            "agreement_pp": fit.agreement_pp(model_curve, transistor_curve),
            "worst_pct": fit.worst(model_curve),
        }
        figures[simulator].update(model_loop(folder, simulator, tables))
    simulator_charge = fit.simulators_differ(charges["icarus"], charges["verilator"], SIMULATOR_CHARGE_C)
    simulator_spo = abs(figures["icarus"]["spo_ps"] - figures["verilator"]["spo_ps"])
    if simulator_spo > SIMULATOR_SPO_PS:
        raise BenchError(f"Icarus and Verilator differ by {simulator_spo:.3g} ps in static phase offset")

    both = figures.values()
    print(f"agreement_pp = {max(each['agreement_pp'] for each in both):.6g}")
    print(f"worst_pct = {max(each['worst_pct'] for each in both):.6g}")
    print(f"spo_ps = {figures['icarus']['spo_ps']:.6g}")
    print(f"lock_us = {figures['icarus']['lock_us']:.6g}")
    print(f"transistor_worst_pct = {fit.worst(transistor_curve):.6g}")
    print(f"reset_ns = {width * 1e9:.6g}")
    print(f"simulators_fc = {simulator_charge * 1e15:.6g}")
    for simulator in ("icarus", "verilator"):
        print(f"speed_{simulator} = {transistor_seconds / figures[simulator]['seconds_per_cycle']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, hdl.SimulatorError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
