"""Tables of the needlepump model from block runs, and the model's figures from its charges."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import measure  # noqa: E402

LOW_V = 0.7
HIGH_V = 2.3
GRID_TOLERANCE_V = 1e-6


class FitError(Exception):
    pass


def number(text, where):
    try:
        return measure.to_float(text, where)
    except measure.MeasureError as error:
        raise FitError(str(error))


def read_rows(path, columns):
    try:
        return measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise FitError(str(error))


def read_named(path):
    try:
        return measure.read_values(path)
    except measure.MeasureError as error:
        raise FitError(str(error))


# static currents

def static_currents(into_out_up, into_out_down):
    """(v, Iup, Idn) from the two static sweeps, as magnitudes.

    into_out_up is [(v, current into OUT)] with the source steered to OUT, and
    into_out_down the same with the sink steered to OUT (negative for a working pump).
    """
    if [round(v, 6) for v, _ in into_out_up] != [round(v, 6) for v, _ in into_out_down]:
        raise FitError("the two sweeps have different output voltages")
    table = []
    for (voltage, up), (_, down) in zip(into_out_up, into_out_down):
        sink = -down
        if up <= 0 or sink <= 0:
            raise FitError(f"pump current of the wrong sign at {voltage:.3f} V: up {up:.4g} A, down {down:.4g} A")
        table.append((voltage, up, sink))
    ascending(table)
    return table


def ascending(table):
    voltages = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise FitError("output voltages are not ascending")


def mismatch_pct(up, down):
    """Signed mismatch 100 (Iup - Idn) / Icp, with Icp the mean of the two magnitudes."""
    icp = (abs(up) + abs(down)) / 2
    if icp <= 0:
        raise FitError("no pump current")
    return 100 * (up - down) / icp


def mismatch_curve(table):
    return [(voltage, mismatch_pct(up, down)) for voltage, up, down in table]


# in-phase charge and reset pulse

def settled_charge(cycles, settle):
    """Mean charge per cycle of the cycles after the first settle ones."""
    charges = [charge for _, charge in sorted(cycles)]
    numbers = [round(index) for index, _ in sorted(cycles)]
    if numbers != list(range(len(numbers))):
        raise FitError("cycle numbers are not 0, 1, 2, ...")
    kept = charges[settle:]
    if len(kept) < 2:
        raise FitError(f"{len(charges)} cycles leave fewer than two after {settle} to settle")
    return sum(kept) / len(kept)


def reset_pulse(width_up, width_down):
    for name, width in (("up", width_up), ("dn", width_down)):
        if not 0 < width < 5e-9:
            raise FitError(f"reset pulse on {name} of {width:.4g} s is not between 0 and 5 ns")
    return (width_up + width_down) / 2


# table file of the model

def write_tables(path, width, static, in_phase):
    """Write the table file that model/needlepump.sv reads: W, then Iup and Idn, then Q0."""
    ascending(static)
    ascending(in_phase)
    if len(static) < 2 or len(in_phase) < 2:
        raise FitError("a table needs two points at least")
    if width <= 0:
        raise FitError("the reset pulse must be positive")
    lines = [f"{width:.9e}", str(len(static))]
    lines += [f"{voltage:.6f} {up:.9e} {down:.9e}" for voltage, up, down in static]
    lines.append(str(len(in_phase)))
    lines += [f"{voltage:.6f} {charge:.9e}" for voltage, charge in in_phase]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# model figures from the charge per cycle

def model_currents(charges, delay_s):
    """(v, Iup, Idn) from the model's charge per cycle at FB delays of -D, 0 and +D.

    charges is [(v, delay in s, charge)]. Iup = (Q(+D) - Q(0)) / D and
    Idn = (Q(0) - Q(-D)) / D, so that the reset pulse and the in-phase charge cancel.
    """
    if delay_s <= 0:
        raise FitError("the phase step must be positive")
    by_voltage = {}
    for voltage, delay, charge in charges:
        key = round(voltage, 6)
        for name, target in (("minus", -delay_s), ("zero", 0.0), ("plus", delay_s)):
            if abs(delay - target) <= 1e-15:
                by_voltage.setdefault(key, {})[name] = charge
                break
        else:
            raise FitError(f"delay {delay:.4g} s at {voltage:.3f} V is none of -D, 0, +D")
    table = []
    for voltage in sorted(by_voltage):
        point = by_voltage[voltage]
        if len(point) != 3:
            raise FitError(f"{voltage:.3f} V lacks a charge at one of -D, 0, +D")
        up = (point["plus"] - point["zero"]) / delay_s
        down = (point["zero"] - point["minus"]) / delay_s
        if up <= 0 or down <= 0:
            raise FitError(f"model currents of the wrong sign at {voltage:.3f} V")
        table.append((voltage, up, down))
    return table


def on_grid(curve, low=LOW_V, high=HIGH_V):
    inside = [(voltage, value) for voltage, value in curve if low - GRID_TOLERANCE_V <= voltage <= high + GRID_TOLERANCE_V]
    voltages = [voltage for voltage, _ in curve]
    if not inside or min(voltages) > low + GRID_TOLERANCE_V or max(voltages) < high - GRID_TOLERANCE_V:
        raise FitError(f"curve does not cover {low} V to {high} V")
    return inside


def worst(curve, low=LOW_V, high=HIGH_V):
    """The largest magnitude over low to high."""
    return max(abs(value) for _, value in on_grid(curve, low, high))


def agreement_pp(model_curve, transistor_curve, low=LOW_V, high=HIGH_V):
    """Worst |model - transistor| in percentage points over low to high, on the transistor grid."""
    model = {round(voltage, 6): value for voltage, value in model_curve}
    differences = []
    for voltage, value in on_grid(transistor_curve, low, high):
        key = round(voltage, 6)
        if key not in model:
            raise FitError(f"the model has no point at {voltage:.3f} V")
        differences.append(abs(model[key] - value))
    return max(differences)


def simulators_differ(first, second, tolerance):
    """Largest difference of two lists of (v, delay, charge); fails beyond tolerance."""
    if len(first) != len(second):
        raise FitError(f"the simulators returned {len(first)} and {len(second)} points")
    largest = 0.0
    for (v1, d1, q1), (v2, d2, q2) in zip(first, second):
        if abs(v1 - v2) > GRID_TOLERANCE_V or abs(d1 - d2) > 1e-15:
            raise FitError(f"the simulators' points differ at {v1:.3f} V, {d1:.4g} s")
        largest = max(largest, abs(q1 - q2))
    if largest > tolerance:
        raise FitError(f"Icarus and Verilator differ by {largest:.3g} C, more than {tolerance:.3g} C")
    return largest
