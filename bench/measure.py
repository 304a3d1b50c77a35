#!/usr/bin/env python3
"""Bench figures from the files that each deck writes into SIGNOFF_DIR."""

import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


def data_lines(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if line.strip() and not line.lstrip().startswith("*"):
            yield number, line.split()


def read_values(path):
    values = {}
    for number, fields in data_lines(path):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {' '.join(fields)!r}")
        values[fields[0].lower()] = to_float(fields[1], path, number)
    return values


def read_table(path, columns):
    rows = []
    for number, fields in data_lines(path):
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        rows.append([to_float(field, path, number) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def to_float(text, path, number=None):
    where = path if number is None else f"{path}:{number}"
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {text!r}")
    return value


def need(values, name, path):
    if name not in values:
        raise MeasureError(f"{path}: no value for {name}")
    return values[name]


# mismatch

def mismatch(vout, current_up, current_down):
    """Mismatch in percent of Icp from the two static sweeps.

    current_up is the current into OUT with the source steered to OUT, current_down
    the current into OUT with the sink steered to OUT (negative for a working pump).
    Returns worst over 0.7 to 2.3 V, signed value at 1.5 V, worst over 0.5 to 2.5 V.
    """
    if not (len(vout) == len(current_up) == len(current_down)):
        raise MeasureError("sweeps of unequal length")
    percent = []
    for voltage, into_up, into_down in zip(vout, current_up, current_down):
        up = into_up
        down = -into_down
        icp = (abs(up) + abs(down)) / 2
        if icp <= 0:
            raise MeasureError(f"no pump current at {voltage:.3f} V")
        percent.append((voltage, 100 * (up - down) / icp))
    return (
        worst_in(percent, 0.7, 2.3),
        value_at(percent, 1.5),
        worst_in(percent, 0.5, 2.5),
    )


def worst_in(points, low, high, tolerance=1e-6):
    inside = [value for voltage, value in points if low - tolerance <= voltage <= high + tolerance]
    voltages = [voltage for voltage, _ in points]
    if not inside or min(voltages) > low + tolerance or max(voltages) < high - tolerance:
        raise MeasureError(f"sweep does not cover {low} V to {high} V")
    return max(abs(value) for value in inside)


def value_at(points, target, tolerance=1e-6):
    for voltage, value in points:
        if abs(voltage - target) <= tolerance:
            return value
    raise MeasureError(f"sweep has no point at {target} V")


def run_mismatch(folder):
    up = read_table(os.path.join(folder, "mismatch_up.dat"), 2)
    down = read_table(os.path.join(folder, "mismatch_dn.dat"), 2)
    if [row[0] for row in up] != [row[0] for row in down]:
        raise MeasureError("the two sweeps have different output voltages")
    worst, at_1v5, wide = mismatch([row[0] for row in up], [row[1] for row in up], [row[1] for row in down])
    return {"worst_pct": worst, "at_1v5_pct": at_1v5, "wide_worst_pct": wide}


# slope

def slope(steps_ps, charges_c, cycles, nominal_ua=20.0):
    """Charge-versus-phase slope of each sign against the in-phase charge, in uA (fC/ns).

    Each row is one window of whole reference cycles: a step with the in-phase cycles
    that follow it, which carry its tail, or with a zero step an in-phase window that
    gives Q(0) per cycle. The excess of a step's window over Q(0) is fitted for each
    sign by least squares through zero, so that the charge that every cycle carries
    (reset pulse, charge sharing) drops out. Returns the slopes of the positive and
    negative steps and the one farther from the nominal gain.
    """
    if not (len(steps_ps) == len(charges_c) == len(cycles)):
        raise MeasureError("steps, charges and cycle counts of unequal length")
    if any(count < 1 or count != int(count) for count in cycles):
        raise MeasureError("cycle counts must be whole and positive")
    in_phase = [(charge, count) for step, charge, count in zip(steps_ps, charges_c, cycles) if step == 0]
    if not in_phase:
        raise MeasureError("no in-phase window for Q(0)")
    per_cycle = sum(charge for charge, _ in in_phase) / sum(count for _, count in in_phase)
    gains = []
    for sign in (1, -1):
        points = [(step, charge - count * per_cycle)
                  for step, charge, count in zip(steps_ps, charges_c, cycles) if step * sign > 0]
        if len(points) < 2:
            raise MeasureError("the fit needs at least two steps of each sign")
        coulombs_per_ps = sum(step * excess for step, excess in points) / sum(step ** 2 for step, _ in points)
        gains.append(coulombs_per_ps * 1e12 * 1e6)
    positive, negative = gains
    worse = max((positive, negative), key=lambda gain: abs(gain - nominal_ua))
    return positive, negative, worse


def asymmetry(positive_ua, negative_ua, nominal_ua=20.0):
    """Difference of the two signs' gains in percent of the nominal gain."""
    return 100 * abs(positive_ua - negative_ua) / nominal_ua


def run_slope(folder):
    rows = read_table(os.path.join(folder, "slope.dat"), 3)
    positive, negative, worse = slope(*zip(*rows))
    return {"gain_pos_ua": positive, "gain_neg_ua": negative, "gain_ua": worse,
            "asymmetry_pct": asymmetry(positive, negative)}


# charge

def charge_per_cycle(total_c, cycles):
    if cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"bad cycle count {cycles}")
    return total_c / cycles * 1e15


def run_charge(folder):
    path = os.path.join(folder, "charge.dat")
    values = read_values(path)
    return {"q_fc": charge_per_cycle(need(values, "charge_c", path), need(values, "cycles", path))}


# frequency detection

def pull(charge_slow_c, charge_fast_c, window_s):
    """Smaller of the two mean currents toward the faster clock, in uA.

    With FB slow the pump must source into OUT (positive charge); with FB fast it
    must sink (negative charge).
    """
    if window_s <= 0:
        raise MeasureError("window must be positive")
    toward_ref = charge_slow_c / window_s
    toward_fb = -charge_fast_c / window_s
    return min(toward_ref, toward_fb) * 1e6


def run_top(folder):
    path = os.path.join(folder, "top.dat")
    values = read_values(path)
    return {"pull_ua": pull(need(values, "charge_slow_c", path), need(values, "charge_fast_c", path),
                            need(values, "window_s", path))}


# power

def supply_power(source_current_a, vdd_v):
    """Mean power delivered by the supply source, in mW.

    ngspice reports a source's current flowing in at its positive node, so a supply
    that delivers power shows a negative current.
    """
    if vdd_v <= 0:
        raise MeasureError("supply voltage must be positive")
    power = -source_current_a * vdd_v
    if power <= 0:
        raise MeasureError(f"supply delivers no power ({source_current_a} A)")
    return power * 1e3


def run_power(folder):
    path = os.path.join(folder, "power.dat")
    values = read_values(path)
    return {"supply_mw": supply_power(need(values, "vdd_current_a", path), need(values, "vdd_v", path))}


# start-up

def rise_time(enable_s, cross_s):
    if cross_s <= enable_s:
        raise MeasureError("output crossed before enable rose")
    return (cross_s - enable_s) * 1e6


def run_startup(folder):
    path = os.path.join(folder, "startup.dat")
    values = read_values(path)
    return {"rise_us": rise_time(need(values, "enable_s", path), need(values, "cross_s", path))}


# enable toggle

# settling band: charge per cycle within 1 fC (50 nA) of the settled in-phase charge,
# which is the mean of the last five cycles of the run
SETTLED_FC = 1.0
SETTLED_CYCLES = 5


def enable_peak(out_before, out_high, out_low):
    """Larger excursion of OUT from its level before EN fell, signed, in mV."""
    if out_high < out_low:
        raise MeasureError("maximum of OUT below its minimum")
    rise, fall = out_high - out_before, out_low - out_before
    return (rise if abs(rise) >= abs(fall) else fall) * 1e3


def settling_time(enable_rise_s, window_ends_s, charges_c, band_fc=SETTLED_FC, settled_cycles=SETTLED_CYCLES):
    """Time from EN rising to the end of the last cycle whose charge is out of band, in us.

    A cycle out of band among the last ones, which set the reference, means that the
    pump has not settled within the run, which is an error.
    """
    if len(window_ends_s) != len(charges_c):
        raise MeasureError("cycle columns of unequal length")
    if len(window_ends_s) < 2 * settled_cycles:
        raise MeasureError("too few cycles after EN rises")
    if any(later <= earlier for earlier, later in zip(window_ends_s, window_ends_s[1:])):
        raise MeasureError("cycle windows must follow each other")
    if window_ends_s[0] <= enable_rise_s:
        raise MeasureError("first cycle window ends before EN rises")
    settled = sum(charges_c[-settled_cycles:]) / settled_cycles
    outside = [index for index, charge in enumerate(charges_c) if abs(charge - settled) * 1e15 > band_fc]
    if outside and outside[-1] >= len(charges_c) - settled_cycles:
        raise MeasureError(f"charge per cycle not settled within {band_fc} fC by the end of the run")
    settled_at = window_ends_s[outside[-1]] if outside else window_ends_s[0]
    return (settled_at - enable_rise_s) * 1e6


def enable_step(change_v, drift_v, drift_cycles, enabled_cycles):
    """Change of OUT across the toggle in mV, less the drift in phase of the enabled cycles.

    The drift per cycle is that of the settled pump at the end of the run. Without a
    loop around it, the bench filter drifts by the in-phase charge of every cycle,
    which is no part of the toggle.
    """
    if drift_cycles < 1 or enabled_cycles < 1:
        raise MeasureError("cycle counts must be positive")
    return (change_v - drift_v / drift_cycles * enabled_cycles) * 1e3


def run_enable(folder):
    path = os.path.join(folder, "enable.dat")
    values = read_values(path)
    names = ["en_fall_s", "en_rise_s", "out_before_v", "out_high_v", "out_low_v", "change_v", "drift_v",
             "drift_cycles", "enabled_cycles"]
    fall, rise, before, high, low, change, drift, drift_cycles, enabled_cycles = (
        need(values, name, path) for name in names)
    if rise <= fall:
        raise MeasureError("EN rose before it fell")
    ends, charges = zip(*read_table(os.path.join(folder, "enable_cycles.dat"), 2))
    settle = settling_time(rise, ends, charges)
    period = ends[1] - ends[0]
    if rise + settle * 1e-6 > ends[-1] - (drift_cycles + 1) * period:
        raise MeasureError("the pump settles after the drift window has begun")
    return {
        "step_mv": enable_step(change, drift, drift_cycles, enabled_cycles),
        "change_mv": change * 1e3,
        "drift_mv": drift / drift_cycles * enabled_cycles * 1e3,
        "peak_mv": enable_peak(before, high, low),
        "settle_us": settle,
    }


# stability

def loop_gain(voltage_return, voltage_forward, probe_current):
    """Middlebrook's double injection at one frequency.

    voltage_return is the voltage on the side of the probe that the loop drives (the
    return side), voltage_forward the one on the side that drives on into the loop,
    both under voltage injection. probe_current is the current through the probe from
    the return side to the forward side under unit current injection into the return
    side.
    """
    if voltage_forward == 0 or probe_current == 0:
        raise MeasureError("probe reads zero")
    voltage_ratio = -voltage_return / voltage_forward
    current_ratio = (1 - probe_current) / probe_current
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise MeasureError("loop gain is undefined")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first fall of |T| through 1.

    The sweep must start where the loop is negative feedback with gain: Re(T) > 0
    and |T| > 1 at the lowest frequency, so below the dominant pole. The phase is
    followed continuously from there.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("too few frequency points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if abs(gains[0]) <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if gains[0].real <= 0:
        raise MeasureError(f"loop is not negative feedback at the lowest frequency (T = {gains[0]:.3g}); "
                           "the sweep must start below the dominant pole")
    phases = [math.degrees(cmath.phase(gains[0]))]
    for previous, gain in zip(gains, gains[1:]):
        step = math.degrees(cmath.phase(gain / previous))
        phases.append(phases[-1] + step)
    for index in range(1, len(gains)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if before >= 1 > after:
            fraction = math.log(before) / (math.log(before) - math.log(after))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 180 + phase
    raise MeasureError("loop gain never falls below 1")


def run_loop(folder, name):
    voltage = read_table(os.path.join(folder, f"{name}_voltage.dat"), 6)
    current = read_table(os.path.join(folder, f"{name}_current.dat"), 3)
    if len(voltage) != len(current):
        raise MeasureError(f"{name}: the two injections have different frequency grids")
    frequencies, gains = [], []
    for row_v, row_i in zip(voltage, current):
        if not (row_v[0] == row_v[3] == row_i[0]):
            raise MeasureError(f"{name}: the two injections have different frequency grids")
        returned = complex(row_v[1], row_v[2])
        forward = complex(row_v[4], row_v[5])
        # ngspice counts the probe current from its positive (forward) side
        from_loop_side = -complex(row_i[1], row_i[2])
        frequencies.append(row_v[0])
        gains.append(loop_gain(returned, forward, from_loop_side))
    try:
        return phase_margin(frequencies, gains)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}")


STATES = ("idle", "up", "dn")


def run_stability(folder):
    figures = {}
    for loop in ("op1", "op2"):
        margins = {state: run_loop(folder, f"{loop}_{state}") for state in STATES}
        figures[f"{loop}_pm_deg"] = min(margins.values())
        for state in STATES:
            figures[f"{loop}_pm_{state}_deg"] = margins[state]
    return figures


# dummy node with a whole pump current

def dummy_state(rows, low=0.7, high=2.3, tolerance=1e-6):
    """Worst |V(DUMMY) - V(OUT)| and least vds - vdsat of the main cascode over one sweep, in mV.

    Each row holds V(OUT), V(DUMMY), and the vds and vdsat of the main cascode.
    """
    inside = [row for row in rows if low - tolerance <= row[0] <= high + tolerance]
    if any(vdsat <= 0 for _, _, _, vdsat in inside):
        raise MeasureError("cascode vdsat is not positive")
    error = worst_in([(out, dummy - out) for out, dummy, _, _ in rows], low, high)
    margin = min(vds - vdsat for _, _, vds, vdsat in inside)
    return error * 1e3, margin * 1e3


def run_dummy(folder):
    error_up, margin_up = dummy_state(read_table(os.path.join(folder, "dummy_up.dat"), 4))
    error_down, margin_down = dummy_state(read_table(os.path.join(folder, "dummy_dn.dat"), 4))
    return {"error_up_mv": error_up, "error_dn_mv": error_down, "cascode_margin_mv": min(margin_up, margin_down)}


# pump current while OUT slews

SLEW_POINTS = (0.7, 1.5, 2.3)
SLEW_WINDOW_V = 0.1


def signed_worst(values):
    return max(values, key=abs)


def slew(windows, static):
    """Slewing current against the static current at each point and in each direction.

    windows holds rows of direction (1 with UP held and OUT rising, -1 with DN held and
    OUT falling), output voltage, the times at which OUT enters and leaves the window of
    SLEW_WINDOW_V around it, the mean current into the filter there, and the mean of
    V(OUT) - V(N1). static holds rows of the forced OUT voltage and the current into
    OUT with UP held and with DN held. The error is positive where the slewing pump
    delivers more than the static one.
    """
    found = {}
    for direction, voltage, start, stop, current, lag in windows:
        key = (direction, round(voltage, 6))
        if direction not in (1, -1) or key[1] not in SLEW_POINTS:
            raise MeasureError(f"unexpected window {direction:g} at {voltage:g} V")
        if key in found:
            raise MeasureError(f"window {direction:g} at {voltage:g} V given twice")
        if stop <= start:
            raise MeasureError(f"window {direction:g} at {voltage:g} V ends before it starts")
        found[key] = (start, stop, current, lag)
    half = SLEW_WINDOW_V / 2
    swept = [row[0] for row in static]
    errors, lags = [], []
    for direction, column in ((1, 1), (-1, 2)):
        for voltage in SLEW_POINTS:
            if (direction, voltage) not in found:
                raise MeasureError(f"no window {direction} at {voltage} V")
            _, _, current, lag = found[(direction, voltage)]
            points = [row[column] for row in static if voltage - half - 1e-6 <= row[0] <= voltage + half + 1e-6]
            if not points or min(swept) > voltage - half + 1e-6 or max(swept) < voltage + half - 1e-6:
                raise MeasureError(f"static sweep does not cover {voltage} V")
            static_current = sum(points) / len(points)
            if static_current * direction <= 0 or current * direction <= 0:
                raise MeasureError(f"pump current of the wrong sign in direction {direction} at {voltage} V")
            errors.append(100 * (current - static_current) / static_current)
            lags.append(lag)
    ramps = {}
    for direction in (1, -1):
        start, stop, _, _ = found[(direction, 1.5)]
        ramps[direction] = SLEW_WINDOW_V / (stop - start) * 1e-6
    return {
        "up_ua": found[(1, 1.5)][2] * 1e6,
        "dn_ua": -found[(-1, 1.5)][2] * 1e6,
        "error_pct": signed_worst(errors),
        "n1_lag_mv": signed_worst(lags) * 1e3,
        "ramp_up_v_per_us": ramps[1],
        "ramp_dn_v_per_us": ramps[-1],
    }


def run_slew(folder):
    return slew(read_table(os.path.join(folder, "slew.dat"), 6),
                read_table(os.path.join(folder, "slew_static.dat"), 3))


# leakage while disabled

def leakage(out_current_a, shunt_current_a):
    """Current from the IP into OUT in nA.

    Both sources read the current that flows into them at their positive node. The
    shunt source holds a bare node at the voltage of OUT and carries only the shunt
    resistance that the simulator hangs on every node, which OUT carries as well.
    """
    return (out_current_a - shunt_current_a) * 1e9


def run_leak(folder):
    path = os.path.join(folder, "leak.dat")
    values = read_values(path)
    return {"out_na": leakage(need(values, "out_current_a", path), need(values, "shunt_current_a", path))}


# first in-phase cycles after acquisition

FIRST_CYCLES = 10
REFERENCE_CYCLES = (30, 33)
RECOVERED_V = 1e-3
BLANK_S = 5e-9


def first_charge(charges):
    """Largest difference of the first cycles from the mean of the reference cycles, signed, in fC.

    charges[0] is the first in-phase cycle.
    """
    first, last = REFERENCE_CYCLES
    if len(charges) < last:
        raise MeasureError(f"{len(charges)} in-phase cycles, the reference needs {last}")
    reference = sum(charges[first - 1:last]) / (last - first + 1)
    return signed_worst([charge - reference for charge in charges[:FIRST_CYCLES]]) * 1e15


def recovery(times, errors, lock_s, period_s, band=RECOVERED_V, blank=BLANK_S):
    """Time from the first in-phase edge until |V(DUMMY) - V(OUT)| stays within band, in ns.

    Samples in the first blank seconds after each edge are left out, because in lock
    every pump pulse kicks DUMMY by about a millivolt for a nanosecond.
    """
    if len(times) != len(errors) or len(times) < 2:
        raise MeasureError("too few error samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("error samples must follow each other")
    if times[0] > lock_s or times[-1] <= lock_s:
        raise MeasureError("error samples do not span the first in-phase edge")
    before = [error for time, error in zip(times, errors) if time <= lock_s]
    if abs(before[-1]) <= band:
        raise MeasureError("DUMMY is within the band at the first in-phase edge")
    kept = []
    for time, error in zip(times, errors):
        position = (time - lock_s) / period_s
        # a sample on an edge can fall a rounding error short of it
        phase = (position - math.floor(position + 1e-6)) * period_s
        if time >= lock_s and phase >= blank - 1e-6 * period_s:
            kept.append((time, error))
    outside = [index for index, (_, error) in enumerate(kept) if abs(error) > band]
    if not outside:
        return (kept[0][0] - lock_s) * 1e9
    if outside[-1] == len(kept) - 1:
        raise MeasureError("DUMMY is not within the band by the end of the run")
    return (kept[outside[-1] + 1][0] - lock_s) * 1e9


def run_acquire(folder):
    path = os.path.join(folder, "acquire.dat")
    values = read_values(path)
    lock, period = need(values, "lock_s", path), need(values, "period_s", path)
    if period <= 0:
        raise MeasureError("period must be positive")
    cycles = read_table(os.path.join(folder, "acquire_cycles.dat"), 3)
    if [row[0] for row in cycles] != list(range(1, len(cycles) + 1)):
        raise MeasureError("in-phase cycles must be numbered from 1 without a gap")
    samples = read_table(os.path.join(folder, "acquire_error.dat"), 3)
    times = [row[0] for row in samples]
    figures = {}
    for suffix, column in (("", 1), ("_dn", 2)):
        recover = recovery(times, [row[column] for row in samples], lock, period)
        if recover * 1e-9 > (REFERENCE_CYCLES[0] - 1) * period:
            raise MeasureError("DUMMY recovers after the reference cycles have begun")
        figures[f"first{suffix}_fc"] = first_charge([row[column] for row in cycles])
        figures[f"recover{suffix}_ns"] = recover
    return figures


BENCHES = {
    "mismatch": run_mismatch,
    "slope": run_slope,
    "charge": run_charge,
    "top": run_top,
    "power": run_power,
    "startup": run_startup,
    "stability": run_stability,
    "enable": run_enable,
    "dummy": run_dummy,
    "slew": run_slew,
    "leak": run_leak,
    "acquire": run_acquire,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
