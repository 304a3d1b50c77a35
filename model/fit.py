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

def static_currents(into_out_up, into_out_down, low=LOW_V, high=HIGH_V):
    """(v, Iup, Idn) from the two static sweeps, as magnitudes.

    into_out_up is [(v, current into OUT)] with the source steered to OUT, and
    into_out_down the same with the sink steered to OUT (negative for a working pump).
    Both must be positive from low to high; outside that the sink or the source may
    run out of headroom, and the table keeps what the transistors gave.
    """
    if [round(v, 6) for v, _ in into_out_up] != [round(v, 6) for v, _ in into_out_down]:
        raise FitError("the two sweeps have different output voltages")
    table = []
    for (voltage, up), (_, down) in zip(into_out_up, into_out_down):
        sink = -down
        inside = low - GRID_TOLERANCE_V <= voltage <= high + GRID_TOLERANCE_V
        if inside and (up <= 0 or sink <= 0):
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


# reset pulse

def reset_pulse(width_up, width_down):
    for name, width in (("up", width_up), ("dn", width_down)):
        if not 0 < width < 5e-9:
            raise FitError(f"reset pulse on {name} of {width:.4g} s is not between 0 and 5 ns")
    return (width_up + width_down) / 2


# phase steps

def step_schedule(settle, reference, steps, gaps, short):
    """Layout of a step run: FB delay of every cycle, the in-phase reference cycles, and
    the first cycle of each step's window.

    settle cycles run in phase first, then reference in-phase cycles. A step is preceded
    by a clean in-phase cycle: after a step shorter than short its gap cycles serve, after
    a longer one a reference cycle of its own is added.
    """
    if settle < 0 or reference < 1 or len(gaps) != len(steps) or any(gap < 1 for gap in gaps):
        raise FitError("a step run needs a reference cycle and a gap of at least one cycle for each step")
    if any(step == 0 for step in steps):
        raise FitError("a phase step of zero is an in-phase cycle, not a step")
    delays = [0.0] * (settle + reference)
    references = list(range(settle, settle + reference))
    starts = []
    clean = True
    for step, gap in zip(steps, gaps):
        if not clean:
            references.append(len(delays))
            delays.append(0.0)
        starts.append(len(delays))
        delays += [step] + [0.0] * gap
        clean = abs(step) < short
    return delays, references, starts


def step_run(cycles, settle, reference, steps, gaps, short):
    """In-phase charge per cycle and the excess of each step, from the charge of every cycle.

    cycles is [(cycle number, charge)] of a run laid out by step_schedule. Returns Q0, the
    mean of the reference cycles, and [(step, excess, cycles in the window)], the excess
    being the window's charge less its cycles times Q0. The in-phase charge of single
    cycles scatters by about 0.03 fC, which a window of three cycles would triple.
    """
    delays, references, starts = step_schedule(settle, reference, steps, gaps, short)
    numbers = [round(index) for index, _ in cycles]
    if numbers != list(range(len(cycles))):
        raise FitError("cycle numbers are not 0, 1, 2, ...")
    if len(cycles) != len(delays):
        raise FitError(f"{len(cycles)} cycles written, {len(delays)} run")
    charges = [charge for _, charge in cycles]
    q0 = sum(charges[index] for index in references) / len(references)
    excess = []
    for step, gap, start in zip(steps, gaps, starts):
        window = sum(charges[start:start + 1 + gap])
        excess.append((step, window - (1 + gap) * q0, 1 + gap))
    return q0, excess


def step_table(runs):
    """Rows (v, [dQ of each step]) from {v: [(step, dQ, cycles)]}, in the order of the
    steps, every voltage with the same steps."""
    runs = {voltage: sorted((step, excess) for step, excess, _ in rows) for voltage, rows in runs.items()}
    voltages = sorted(runs)
    steps = [step for step, _ in runs[voltages[0]]]
    if steps != sorted(steps):
        raise FitError("phase steps are not ascending")
    for voltage in voltages:
        if [step for step, _ in runs[voltage]] != steps:
            raise FitError(f"the steps at {voltage:.3f} V differ from those at {voltages[0]:.3f} V")
    return steps, [(voltage, [excess for _, excess in runs[voltage]]) for voltage in voltages]


def slope_rows(excess):
    """Rows in the form of the slope bench, (step in ps, charge, cycles) with an in-phase
    window of zero, from [(step, excess, cycles)], so that bench/measure.py fits each
    sign of the excess through zero."""
    return [(0.0, 0.0, 1)] + [(step * 1e12, value, count) for step, value, count in excess]


def gain_difference_pct(model_rows, transistor_rows, nominal_ua=20.0):
    """Worse difference of the gain of each sign between model and transistors, in % of nominal."""
    model_up, model_down = gains(model_rows)
    transistor_up, transistor_down = gains(transistor_rows)
    return 100 * max(abs(model_up - transistor_up), abs(model_down - transistor_down)) / nominal_ua


def gains(rows):
    try:
        positive, negative, _ = measure.slope(*zip(*rows))
    except (measure.MeasureError, TypeError, ValueError) as error:
        raise FitError(f"gain fit: {error}")
    return positive, negative


def step_charge_difference(model_excess, transistor_excess):
    """Worst |dQ model - dQ transistors| over the steps, in C."""
    model = {round(row[0] * 1e15): row[1] for row in model_excess}
    if len(model) != len(model_excess) or len(transistor_excess) != len(model_excess):
        raise FitError("model and transistors have different steps")
    worst = 0.0
    for step, excess, *_ in transistor_excess:
        key = round(step * 1e15)
        if key not in model:
            raise FitError(f"the model has no step of {step * 1e12:.1f} ps")
        worst = max(worst, abs(model[key] - excess))
    return worst


def short_step_gain_pct(model_excess, transistor_excess, shorter_than_s, nominal_ua=20.0):
    """Worst difference of the gain dQ/D of each step shorter than shorter_than_s between
    model and transistors, in % of nominal; the least-squares gain hardly weighs them."""
    model = {round(row[0] * 1e15): row[1] for row in model_excess}
    worst = None
    for step, excess, *_ in transistor_excess:
        if abs(step) >= shorter_than_s:
            continue
        key = round(step * 1e15)
        if key not in model:
            raise FitError(f"the model has no step of {step * 1e12:.1f} ps")
        difference = 100 * abs(model[key] - excess) / abs(step) / (nominal_ua * 1e-6)
        worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise FitError(f"no step shorter than {shorter_than_s * 1e12:.0f} ps to compare")
    return worst


# blind window after a reset

def threshold(taken, low, high, iterations):
    """Least x in (low, high] at which taken(x) is true, to (high - low) / 2**iterations.

    taken(low) must be false and taken(high) true: an edge that comes too soon after
    the reset is lost, one that comes late enough sets its flag.
    """
    if not low < high or iterations < 1:
        raise FitError("the search needs low < high and at least one step")
    if taken(low):
        raise FitError(f"an edge {low * 1e12:.0f} ps after the pair is not lost")
    if not taken(high):
        raise FitError(f"an edge {high * 1e12:.0f} ps after the pair is still lost")
    for _ in range(iterations):
        middle = (low + high) / 2
        if taken(middle):
            high = middle
        else:
            low = middle
    return high


# wake after enable

def wake_excess(cycles, kept, settled):
    """Excess charge of the first kept cycles after EN rises over the settled charge,
    the mean of the last settled cycles of the run."""
    numbers = [round(index) for index, _ in cycles]
    if numbers != list(range(len(cycles))):
        raise FitError("cycle numbers are not 0, 1, 2, ...")
    if kept < 1 or settled < 1 or kept + settled > len(cycles):
        raise FitError(f"{len(cycles)} cycles cannot give {kept} wake cycles and {settled} settled ones")
    charges = [charge for _, charge in cycles]
    q0 = sum(charges[-settled:]) / settled
    return q0, [charge - q0 for charge in charges[:kept]]


# pull toward the faster clock

def pull_currents(charge_slow_c, charge_fast_c, window_s):
    """Mean current toward the faster clock with FB slow and with FB fast, in A."""
    if window_s <= 0:
        raise FitError("window must be positive")
    return charge_slow_c / window_s, -charge_fast_c / window_s


def pull_difference_pct(model, transistors):
    """Worse of the two |model - transistors| / transistors, in %, from pull_currents of each."""
    worst = 0.0
    for model_current, transistor_current in zip(model, transistors):
        if transistor_current <= 0:
            raise FitError("the transistors pull away from the faster clock")
        worst = max(worst, 100 * abs(model_current - transistor_current) / transistor_current)
    return worst


# table file of the model

def write_tables(path, width, blind, static, in_phase, steps, step_rows, wake=()):
    """Write the table file that model/needlepump.sv reads.

    width is the reset pulse W and blind the pair (REF, FB) of blind windows, in s;
    static is [(v, Iup, Idn)], in_phase [(v, Q0)], steps the phase steps in s,
    step_rows [(v, [dQ of each step])] and wake [(v, [excess charge of each cycle])].
    """
    ascending(static)
    ascending(in_phase)
    ascending(step_rows)
    if len(static) < 2 or len(in_phase) < 2 or len(step_rows) < 2:
        raise FitError("a table needs two points at least")
    if width <= 0:
        raise FitError("the reset pulse must be positive")
    if len(blind) != 2 or min(blind) < 0:
        raise FitError("the blind windows of REF and FB must be two numbers, not negative")
    if list(steps) != sorted(steps) or min(steps) >= 0 or max(steps) <= 0 or 0 in steps:
        raise FitError("phase steps must ascend, with none zero and both signs")
    if any(len(row) != len(steps) for _, row in step_rows):
        raise FitError("a row of the step table lacks a step")
    if wake:
        ascending(wake)
        if len({len(row) for _, row in wake}) != 1:
            raise FitError("the wake rows have different cycle counts")

    lines = [f"{width:.9e}", f"{blind[0]:.9e} {blind[1]:.9e}", str(len(static))]
    lines += [f"{voltage:.6f} {up:.9e} {down:.9e}" for voltage, up, down in static]
    lines.append(str(len(in_phase)))
    lines += [f"{voltage:.6f} {charge:.9e}" for voltage, charge in in_phase]
    lines.append(f"{len(step_rows)} {len(steps)}")
    lines.append(" ".join(f"{step:.6e}" for step in steps))
    lines += [f"{voltage:.6f} " + " ".join(f"{excess:.9e}" for excess in row) for voltage, row in step_rows]
    if wake:
        lines.append(f"{len(wake)} {len(wake[0][1])}")
        lines += [f"{voltage:.6f} " + " ".join(f"{excess:.9e}" for excess in row) for voltage, row in wake]
    else:
        lines.append("0 0")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# model figures from the charge per cycle

def model_currents(charges, near_s, far_s):
    """(v, Iup, Idn) from the model's charge per cycle at FB delays of -far, -near, +near, +far.

    charges is [(v, delay in s, charge)], with both delays beyond the step table, where the
    static currents carry the pulse. Iup = (Q(+far) - Q(+near)) / (far - near) and
    Idn = (Q(-near) - Q(-far)) / (far - near), so that the reset pulse, the in-phase
    charge and the step table cancel.
    """
    if not 0 < near_s < far_s:
        raise FitError("the two phase steps must be positive and ascending")
    targets = {"minus_far": -far_s, "minus_near": -near_s, "plus_near": near_s, "plus_far": far_s}
    by_voltage = {}
    for voltage, delay, charge in charges:
        key = round(voltage, 6)
        for name, target in targets.items():
            if abs(delay - target) <= 1e-15:
                by_voltage.setdefault(key, {})[name] = charge
                break
        else:
            raise FitError(f"delay {delay:.4g} s at {voltage:.3f} V is none of the four steps")
    table = []
    span = far_s - near_s
    for voltage in sorted(by_voltage):
        point = by_voltage[voltage]
        if len(point) != len(targets):
            raise FitError(f"{voltage:.3f} V lacks a charge at one of the four steps")
        up = (point["plus_far"] - point["plus_near"]) / span
        down = (point["minus_near"] - point["minus_far"]) / span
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
