import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import hdl  # noqa: E402
import measure  # noqa: E402
from hdl import SimulatorError  # noqa: E402
from conftest import lines_in  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
MODEL = hdl.source("needlepump.sv")
CHARGE = [MODEL, hdl.source("charge_tb.sv")]
WAKE = [MODEL, hdl.source("wake_tb.sv")]
PULL = [MODEL, hdl.source("pull_tb.sv")]
LOOP = [MODEL, hdl.source("loop.sv")]
SIMULATORS = ["icarus", "verilator"]


def case(name):
    return os.path.join(CASES, name)


SEQUENCE = [MODEL, case("sequence_tb.sv")]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """One build folder per simulator, so that Verilator builds each testbench once."""
    return {simulator: str(tmp_path_factory.mktemp(simulator)) for simulator in SIMULATORS}


def charges(simulator, builds, workdir, tables, points):
    """Charge per cycle in fC, keyed by (vout, delay)."""
    out = os.path.join(str(workdir), "charge.txt")
    hdl.run(simulator, builds[simulator], CHARGE, "charge_tb",
            ["+tables=" + case(tables), "+points=" + case(points), "+out=" + out])
    table = {}
    with open(out) as handle:
        for line in handle:
            vout, delay, charge = (float(field) for field in line.split())
            table[(vout, delay)] = charge * 1e15
    return table


def wake(simulator, builds, workdir, tables, vout, cycles):
    """Charge of each window after EN rises, in fC."""
    out = os.path.join(str(workdir), "wake.txt")
    hdl.run(simulator, builds[simulator], WAKE, "wake_tb",
            {"tables": case(tables), "vout": vout, "cycles": cycles, "out": out})
    rows = []
    with open(out) as handle:
        for line in handle:
            index, charge = line.split()
            rows.append((int(index), float(charge) * 1e15))
    return rows


def marks(simulator, builds, tables, events):
    """(time, charge in fC, up, dn) at each MARK of an event file."""
    stdout, _ = hdl.run(simulator, builds[simulator], SEQUENCE, "sequence_tb",
                        {"tables": case(tables), "events": case(events)})
    rows = []
    for line in stdout.splitlines():
        if line.startswith("mark "):
            _, time, charge, up, dn = line.split()
            rows.append((float(time), float(charge) * 1e15, up, dn))
    return rows


def between(values):
    """Charge between successive marks, in fC."""
    return [later[1] - earlier[1] for earlier, later in zip(values, values[1:])]


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def interpolate(v, grid, values):
    if v <= grid[0]:
        return values[0]
    if v >= grid[-1]:
        return values[-1]
    for index in range(1, len(grid)):
        if v <= grid[index]:
            fraction = (v - grid[index - 1]) / (grid[index] - grid[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])


def check_flat(table):
    q0 = table[(1.5, 0.0)]
    assert q0 == pytest.approx(1.0, rel=1e-4, abs=0)
    assert table[(1.5, 1.0)] - q0 == pytest.approx(20.0, rel=1e-4, abs=0)
    assert q0 - table[(1.5, -1.0)] == pytest.approx(19.0, rel=1e-4, abs=0)


# charge per cycle

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_flat_table(builds, tmp_path, simulator):
    check_flat(charges(simulator, builds, tmp_path, "flat.tab", "steps.txt"))


def test_late_feedback_pumps_into_out(builds, tmp_path):
    table = charges("icarus", builds, tmp_path, "matched.tab", "steps.txt")
    assert table[(1.5, 0.0)] == pytest.approx(0.0, abs=1e-6)
    assert table[(1.5, 1.0)] == pytest.approx(20.0, rel=1e-4, abs=0)
    assert table[(1.5, -1.0)] == pytest.approx(-20.0, rel=1e-4, abs=0)


def test_sloped_table_between_and_beyond_grid(builds, tmp_path):
    table = charges("icarus", builds, tmp_path, "sloped.tab", "sloped.txt")
    for vout in (0.2, 0.6, 1.0, 2.0, 3.0):
        # beyond the 0.5 ns steps each further ns carries the static current,
        # and uA give fC over 1 ns
        iup = interpolate(vout, [0.5, 1.5, 2.5], [18.0, 20.0, 24.0])
        idn = interpolate(vout, [0.5, 1.5, 2.5], [21.0, 20.0, 17.0])
        q0 = interpolate(vout, [0.7, 2.3], [-2.0, 3.0])
        assert table[(vout, 0.0)] == pytest.approx(q0, rel=1e-4, abs=0), vout
        assert table[(vout, 1.0)] - table[(vout, 0.0)] == pytest.approx(10.0 + iup / 2, rel=1e-4), vout
        assert table[(vout, 2.0)] - table[(vout, 1.0)] == pytest.approx(iup, rel=1e-4, abs=0), vout
        assert table[(vout, -1.0)] - table[(vout, -2.0)] == pytest.approx(idn, rel=1e-4, abs=0), vout


# grid.tab in fC and ns: q0 from -2 at 0.7 V to 3 at 2.3 V; steps -2, -0.5, 0.25
# and 1 with rows at 1 V (-44, -10, 6, 22) and 2 V (-40, -9, 5, 24)
Q0_AT_1V4 = -2.0 + 5.0 * 0.7 / 1.6


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_step_between_table_steps_and_voltages(builds, tmp_path, simulator):
    table = charges(simulator, builds, tmp_path, "grid.tab", "grid.txt")
    # 1.4 V is 0.4 of the way from the 1 V row to the 2 V row
    expected = {
        (1.4, 0.6): (6 + 16 * 0.35 / 0.75, 5 + 19 * 0.35 / 0.75),
        (1.4, -0.6): (-10 - 34 * 0.1 / 1.5, -9 - 31 * 0.1 / 1.5),
        (1.4, -0.3): (-10 * 0.6, -9 * 0.6),
        (1.4, 0.1): (6 * 0.4, 5 * 0.4),
        (1.4, -1.2): (-10 - 34 * 0.7 / 1.5, -9 - 31 * 0.7 / 1.5),
    }
    for point, (low, high) in expected.items():
        charge = Q0_AT_1V4 + low + 0.4 * (high - low)
        assert table[point] == pytest.approx(charge, rel=1e-6, abs=1e-6), point
    # rows are held beyond the step table's voltages, as is q0
    assert table[(0.6, 0.6)] == pytest.approx(-2 + 6 + 16 * 0.35 / 0.75, rel=1e-6)
    assert table[(2.5, -1.2)] == pytest.approx(3 - 9 - 31 * 0.7 / 1.5, rel=1e-6)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_step_beyond_the_table_carries_the_static_current(builds, tmp_path, simulator):
    table = charges(simulator, builds, tmp_path, "grid.tab", "grid.txt")
    # static table at 1.4 V: iup 12 + 8 * 1.1 / 1.2 uA, idn 25 - 5 * 1.1 / 1.2 uA
    iup = 12 + 8 * 1.1 / 1.2
    idn = 25 - 5 * 1.1 / 1.2
    assert table[(1.4, 3.0)] == pytest.approx(Q0_AT_1V4 + 22 + 0.4 * 2 + iup * 2, rel=1e-6)
    assert table[(1.4, -3.0)] == pytest.approx(Q0_AT_1V4 - 44 + 0.4 * 4 - idn * 1, rel=1e-6)
    # above the static table its last row holds: 26 uA at 3.3 V
    assert table[(3.5, 3.0)] == pytest.approx(3 + 24 + 26 * 2, rel=1e-6)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_static_table_below_half_a_volt(builds, tmp_path, simulator):
    table = charges(simulator, builds, tmp_path, "grid.tab", "grid.txt")
    # 0.2 V lies between the rows at 0 V (-0.5 uA, 30 uA) and 0.3 V (12 uA, 25 uA)
    iup = -0.5 + 12.5 * 0.2 / 0.3
    idn = 30 - 5 * 0.2 / 0.3
    assert table[(0.2, 3.0)] == pytest.approx(-2 + 22 + iup * 2, rel=1e-6)
    assert table[(0.2, -3.0)] == pytest.approx(-2 - 44 - idn * 1, rel=1e-6)


# blind window and wake

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_blind_window(builds, simulator):
    # BREF 2 ns and BFB 3 ns after an in-phase pair at T; then REF at T + r and
    # FB at T + f, and EN falls at T + 25 ns
    rows = marks(simulator, builds, "blind.tab", "blind.txt")
    assert len(rows) == 8
    probes = between(rows)[0::2]
    states = [(up, dn) for _, _, up, dn in rows[1::2]]
    # r = 1.999: REF lost, FB alone from T + 3.001 ns
    assert probes[0] == pytest.approx(1 - 19 * 21.999, rel=1e-9)
    assert states[0] == ("0", "1")
    # r = 2, f = 3, at the window ends: a pair with FB 1 ns late
    assert probes[1] == pytest.approx(1 + 1 + 20, rel=1e-9)
    assert states[1] == ("0", "0")
    # f = 2.999: FB lost, REF alone from T + 2.001 ns
    assert probes[2] == pytest.approx(1 + 20 * 22.999, rel=1e-9)
    assert states[2] == ("1", "0")
    # r = 2.001, f = 3.001: both taken
    assert probes[3] == pytest.approx(1 + 1 + 20, rel=1e-9)
    assert states[3] == ("0", "0")


# wake.tab: w_1..w_3 of 10, -5, 2 fC at 1 V and 30, -15, 6 fC at 2 V, q0 1 fC
WAKE_AT_1V25 = [15.0, -7.5, 3.0]


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_wake_after_enable(builds, tmp_path, simulator):
    rows = wake(simulator, builds, tmp_path, "wake.tab", 1.25, 5)
    assert [index for index, _ in rows] == [0, 1, 2, 3, 4]
    assert [charge for _, charge in rows] == pytest.approx(
        [1 + w for w in WAKE_AT_1V25] + [1, 1], rel=1e-9)
    # held at the 1 V row below the table
    rows = wake(simulator, builds, tmp_path, "wake.tab", 0.5, 4)
    assert [charge for _, charge in rows] == pytest.approx([11, -4, 3, 1], rel=1e-9)


def test_wake_of_one_row_ignores_vout(builds, tmp_path):
    rows = wake("icarus", builds, tmp_path, "wake_single.tab", 2.3, 3)
    assert [charge for _, charge in rows] == pytest.approx([11, -4, 1], rel=1e-9)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_wake_again_after_enable_toggles(builds, simulator):
    # five in-phase pairs, a REF edge 3 ns before EN falls, EN low for 10 ns,
    # and five more pairs, all at 1.25 V
    rows = marks(simulator, builds, "wake.tab", "rewake.txt")
    first = [1 + w for w in WAKE_AT_1V25] + [1, 1]
    # the cancelled pair keeps the 60 fC of its 3 ns of UP and has no impulse
    first[-1] += 20 * 3
    assert between(rows) == pytest.approx(first + [0] + [1 + w for w in WAKE_AT_1V25] + [1, 1],
                                          rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_charge_per_cycle_leaves_out_the_wake(builds, tmp_path, simulator):
    check_flat(charges(simulator, builds, tmp_path, "wake_long.tab", "steps.txt"))


# pull far from lock

PERIOD = 20.0
START = 5.0
SLOW = PERIOD * 51 / 46
FAST = PERIOD * 51 / 56
SLOW_START = START + 5 * PERIOD
FAST_START = SLOW_START + 56 * SLOW
STOP = FAST_START + 68 * FAST
WINDOW = 51 * PERIOD


def ideal_step_charge(delay):
    """Excess charge of ideal.tab in fC for FB late by delay ns."""
    points = [(-2.0, -40.0), (-0.5, -9.0), (0.0, 0.0), (0.5, 11.0), (2.0, 41.0)]
    if delay > 2.0:
        return 41.0 + 20.0 * (delay - 2.0)
    if delay < -2.0:
        return -40.0 + 19.0 * (delay + 2.0)
    for (d0, q0), (d1, q1) in zip(points, points[1:]):
        if delay <= d1:
            return q0 + (q1 - q0) * (delay - d0) / (d1 - d0)


def ideal_pull():
    """Current pieces (start, end, uA) and impulses (time, fC) of the edges of top.spice.

    A tri-state PFD with a reset pulse of 10 ps and no blind window, Iup 20 uA,
    Idn 19 uA and q0 1 fC: each pair ends with the impulse that makes its
    charge q0 plus the step charge.
    """
    width = 0.01
    ref = [START + k * PERIOD for k in range(200) if START + k * PERIOD < STOP]
    fb = ([START + k * PERIOD for k in range(5)] + [SLOW_START + k * SLOW for k in range(56)]
          + [FAST_START + k * FAST for k in range(68)])
    pieces, impulses = [], []
    up = dn = False
    first = ref_time = fb_time = reset = None
    for time in sorted(set(ref + fb)):
        if reset is not None and reset <= time:
            up = dn = False
            reset = None
        ref_taken = time in ref and not up
        fb_taken = time in fb and not dn
        if (ref_taken or fb_taken) and not up and not dn:
            first = time
        if ref_taken:
            up, ref_time = True, time
        if fb_taken:
            dn, fb_time = True, time
        if (ref_taken or fb_taken) and up and dn:
            lead = 20.0 if ref_time < fb_time else -19.0
            pieces.append((first, time, lead))
            pieces.append((time, time + width, 1.0))
            carried = lead * (time - first) + 1.0 * width
            impulses.append((time + width, 1.0 + ideal_step_charge(fb_time - ref_time) - carried))
            reset = time + width
    if up != dn:
        pieces.append((first, STOP, 20.0 if up else -19.0))
    return pieces, impulses


def window_charge(pieces, impulses, start, stop):
    """Charge in fC from start to stop ns."""
    # uA over ns gives fC
    charge = sum(current * max(0.0, min(end, stop) - max(begin, start))
                 for begin, end, current in pieces)
    return charge + sum(impulse for time, impulse in impulses if start <= time < stop)


def pull_trace(pieces, impulses):
    """(time, A, cumulative C) at every change, for network()."""
    times = sorted({0.0, STOP} | {time for piece in pieces for time in piece[:2]}
                   | {time for time, _ in impulses})
    trace = []
    for time in times:
        current = sum(amps for begin, end, amps in pieces if begin <= time < end)
        impulse = sum(charge for at, charge in impulses if at <= time)
        trace.append((time, current * 1e-6, impulse * 1e-15))
    return trace


def run_pull(simulator, builds, workdir, tables, settings=None):
    out = os.path.join(str(workdir), "top.dat")
    args = {"tables": case(tables), "out": out}
    args.update(settings or {})
    stdout, _ = hdl.run(simulator, builds[simulator], PULL, "pull_tb", args)
    values = measure.read_values(out)
    return values, figures(stdout), out


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_pull_against_an_ideal_pfd(builds, tmp_path, simulator):
    pieces, impulses = ideal_pull()
    slow_start = SLOW_START + 10 * SLOW - 2
    fast_start = FAST_START + 12 * FAST - 2
    slow = window_charge(pieces, impulses, slow_start, slow_start + WINDOW)
    fast = window_charge(pieces, impulses, fast_start, fast_start + WINDOW)
    # pulled toward REF at roughly half of Icp in both windows
    assert 8e3 < slow < 14e3
    assert -14e3 < fast < -8e3

    values, printed, out = run_pull(simulator, builds, tmp_path, "ideal.tab")
    assert set(values) == {"charge_slow_c", "charge_fast_c", "window_s"}
    assert values["charge_slow_c"] * 1e15 == pytest.approx(slow, rel=1e-6)
    assert values["charge_fast_c"] * 1e15 == pytest.approx(fast, rel=1e-6)
    assert values["window_s"] == pytest.approx(1.02e-6, rel=1e-12)
    assert measure.run_top(os.path.dirname(out))["pull_ua"] == pytest.approx(
        min(slow, -fast) / WINDOW, rel=1e-6)

    trace = pull_trace(pieces, impulses)
    assert printed["vout_v"] == pytest.approx(network(trace, start=1.5)[-1], abs=1e-6)


def test_pull_filter_settings(builds, tmp_path):
    pieces, impulses = ideal_pull()
    settings = {"c1": 30e-12, "c2": 5e-12, "r1": 12e3, "vstart": 1.2}
    _, printed, _ = run_pull("icarus", builds, tmp_path, "ideal.tab", settings)
    expected = network(pull_trace(pieces, impulses), c1=30e-12, c2=5e-12, r1=12e3, start=1.2)
    assert printed["vout_v"] == pytest.approx(expected[-1], abs=1e-6)


def test_pull_simulators_agree_with_sloped_tables(builds, tmp_path):
    icarus, _, _ = run_pull("icarus", builds, tmp_path, "grid.tab")
    verilator, _, _ = run_pull("verilator", builds, tmp_path, "grid.tab")
    for name in ("charge_slow_c", "charge_fast_c"):
        assert verilator[name] == pytest.approx(icarus[name], rel=1e-9, abs=0), name


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_pull_starts_settled(builds, tmp_path, simulator):
    # EN is high from the start, as in top.spice, so the 40 cycles of wake,
    # which would reach into the first window, never apply
    settled, _, _ = run_pull(simulator, builds, tmp_path, "flat.tab")
    waking, _, _ = run_pull(simulator, builds, tmp_path, "wake_long.tab")
    assert waking == settled


def test_pull_needs_an_output(builds):
    with pytest.raises(SimulatorError, match="no \\+out=PATH"):
        hdl.run("icarus", builds["icarus"], PULL, "pull_tb", {"tables": case("flat.tab")})


def test_wake_needs_a_cycle(builds, tmp_path):
    with pytest.raises(SimulatorError, match="cycles = 0, must be at least 1"):
        wake("icarus", builds, tmp_path, "wake.tab", 1.5, 0)


# ports for a loop filter

def test_ports_through_events(tmp_path):
    stdout, _ = hdl.run_icarus(str(tmp_path), [hdl.source("needlepump.sv"), case("ports_tb.sv")],
                               "ports_tb", {"tables": case("flat.tab")})
    # uA and fC
    expected = {
        "up_only": (20.0, 0.0, 0.0, "1", "0"),
        "overlap": (1.0, 0.0, 0.0, "1", "1"),
        "after_reset": (0.0, 0.5, 0.0, "0", "0"),
        "dn_only": (-19.0, 0.5, 0.0, "0", "1"),
        "first_cycle": (1.0, 0.5, 2.0, "1", "1"),
        "second_reset": (0.0, 1.0, 2.0, "0", "0"),
        "disabled": (0.0, 1.0, 1.0, "0", "0"),
        "held": (0.0, 1.0, 1.0, "0", "0"),
        "enabled": (0.0, 1.0, 1.0, "0", "0"),
        "cut_reset": (0.0, 1.0, 6.0, "0", "0"),
        "in_phase": (0.0, 1.5, 2.2, "0", "0"),
    }
    state = {}
    for line in stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in expected:
            iout, qimpulse, qcycle = (float(field) for field in fields[1:4])
            state[fields[0]] = (iout * 1e6, qimpulse * 1e15, qcycle * 1e15, fields[4], fields[5])
    assert set(state) == set(expected)
    for name, values in expected.items():
        assert state[name][:3] == pytest.approx(values[:3], rel=1e-6, abs=1e-9), name
        assert state[name][3:] == values[3:], name


# garbled tables and points

@pytest.mark.parametrize("tables, reason", [
    ("absent.tab", "cannot open"),
    # W and the blind windows
    ("zero_width.tab", "W = 0 s, must be positive"),
    ("blind_missing.tab", "BFB is missing or not a number"),
    ("blind_garbled.tab", "BREF is missing or not a number"),
    ("blind_negative.tab", "BFB = -1e-12 s, must not be negative"),
    # static and in-phase tables
    ("not_a_number.tab", "static table row 2 (v = 2.5): idn is missing or not a number"),
    ("glued.tab", "static table row 2 (v = 2.5): idn is missing or not a number"),
    ("too_many.tab", "NI = 129, must be a whole number from 2 to 128"),
    ("fractional_count.tab", "NI = 2.5, must be a whole number from 2 to 128"),
    ("descending.tab", "static table row 2: v = 0.5 is not above row 1 (v = 2.5)"),
    ("truncated.tab", "in-phase table row 2: v is missing or not a number"),
    ("too_few.tab", "NQ = 1, must be a whole number from 2 to 128"),
    ("descending_charge.tab", "in-phase table row 2: v = 0.5 is not above row 1 (v = 2.5)"),
    ("infinite.tab", "in-phase table row 1 (v = 0.5): q0 is not finite"),
    # step table
    ("step_count_garbled.tab", "ND is missing or not a number"),
    ("step_count_range.tab", "NS = 1, must be a whole number from 2 to 128"),
    ("phase_missing.tab", "phase step d_2 is missing or not a number"),
    ("phase_garbled.tab", "phase step d_2 is missing or not a number"),
    ("phase_descending.tab", "phase step d_2 = -1e-09 is not above d_1 = 1e-09"),
    ("phase_zero.tab", "phase step d_2 is zero"),
    ("phase_one_sided.tab", "phase steps need a negative and a positive step"),
    ("step_missing.tab", "step table row 2 (v = 2.5): dq_2 is missing or not a number"),
    ("step_garbled.tab", "step table row 2 (v = 1.5): dq_3 is missing or not a number"),
    ("step_descending.tab", "step table row 2: v = 0.5 is not above row 1 (v = 2.5)"),
    # wake table
    ("wake_absent.tab", "NE is missing or not a number"),
    ("wake_count_garbled.tab", "NK is missing or not a number"),
    ("wake_count_range.tab", "NK = 129, must be a whole number from 0 to 128"),
    ("wake_counts.tab", "NE = 2 and NK = 0, must both be 0 or both from 1 to 128"),
    ("wake_missing.tab", "wake table row 2 (v = 2): w_3 is missing or not a number"),
    ("wake_garbled.tab", "wake table row 1 (v = 1): w_2 is missing or not a number"),
    ("wake_descending.tab", "wake table row 2: v = 1 is not above row 1 (v = 2)"),
    ("extra_row.tab", "text after the wake table"),
])
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_bad_tables_fail(builds, tmp_path, simulator, tables, reason):
    if reason == "cannot open":
        message = "cannot open " + case(tables)
    else:
        message = case(tables) + ": " + reason
    with pytest.raises(SimulatorError, match=re.escape(message)):
        charges(simulator, builds, tmp_path, tables, "steps.txt")


@pytest.mark.parametrize("points, reason", [
    ("absent.txt", "cannot open"),
    ("not_a_number.txt", "delay is missing or not a number"),
    ("odd.txt", "delay is missing or not a number"),
    ("too_late.txt", "outside half a period"),
])
def test_bad_points_fail(builds, tmp_path, points, reason):
    with pytest.raises(SimulatorError, match=reason):
        charges("icarus", builds, tmp_path, "flat.tab", points)


# behavioural loop

def test_short_loop_prints_every_figure(tmp_path):
    stdout, seconds = hdl.run_icarus(str(tmp_path), LOOP, "loop",
                                     {"tables": case("flat.tab"), "cycles": 600})
    values = figures(stdout)
    assert set(values) == {"spo_ps", "lock_us", "vout_v", "cycles"}
    assert values["cycles"] == 600
    # locked when the net charge per cycle is zero: FB early by 1 fC / 19 uA
    assert values["spo_ps"] == pytest.approx(-1e-15 / 19e-6 * 1e12, abs=0.05)
    assert 1.0 < values["lock_us"] < 6.0
    assert values["vout_v"] == pytest.approx(1.5, abs=0.001)
    assert seconds > 0.0


def network(trace, c1=40e-12, c2=4e-12, r1=10e3, start=1.2):
    """OUT at each traced event, by Runge-Kutta steps on the node equations."""
    v1 = v2 = start
    result = [start]
    for (time, current, impulse), (next_time, _, next_impulse) in zip(trace, trace[1:]):
        span = (next_time - time) * 1e-9
        steps = max(1, int(span / 0.05e-9) + 1)
        step = span / steps

        def slope(a, b):
            flow = (b - a) / r1
            return flow / c1, (current - flow) / c2

        for _ in range(steps):
            k1 = slope(v1, v2)
            k2 = slope(v1 + step / 2 * k1[0], v2 + step / 2 * k1[1])
            k3 = slope(v1 + step / 2 * k2[0], v2 + step / 2 * k2[1])
            k4 = slope(v1 + step * k3[0], v2 + step * k3[1])
            v1 += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v2 += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        v2 += (next_impulse - impulse) / c2
        result.append(v2)
    return result


def test_loop_filter_follows_the_network(tmp_path):
    stdout, _ = hdl.run_icarus(str(tmp_path), LOOP, "loop",
                               {"tables": case("large_charge.tab"), "cycles": 600, "trace": 3000})
    trace = []
    printed = []
    for line in stdout.splitlines():
        if line.startswith("trace "):
            time, current, impulse, vout = (float(field) for field in line.split()[1:])
            trace.append((time, current, impulse))
            printed.append(vout)
    assert len(trace) == 3000
    # impulses of about 50 fC make steps of 12 mV on C2
    assert trace[-1][2] > 1e-12
    for expected, vout in zip(network(trace), printed):
        assert vout == pytest.approx(expected, abs=1e-6)


def test_loop_figures_follow_their_phase_record(tmp_path):
    stdout, _ = hdl.run_icarus(str(tmp_path), LOOP, "loop",
                               {"tables": case("flat.tab"), "cycles": 600, "phases": 1})
    record = []
    for line in stdout.splitlines():
        if line.startswith("phase "):
            _, _, time, error, paired = line.split()
            record.append((float(time), float(error), paired == "1"))
    assert len(record) == 600
    assert [time for time, _, _ in record] == pytest.approx([20.0 * k for k in range(1, 601)])
    assert not all(paired for _, _, paired in record)

    spo = sum(error for _, error, _ in record[-200:]) / 200
    outside = [time for time, error, paired in record if not paired or abs(error - spo) > 0.010]
    values = figures(stdout)
    assert values["spo_ps"] == pytest.approx(spo * 1e3, abs=0.001)
    assert values["lock_us"] == pytest.approx(outside[-1] * 1e-3, abs=1e-4)
    # the error passes within 10 ps before it settles, so the first entry
    # into the band would give a different time
    assert any(paired and abs(error - spo) <= 0.010 for time, error, paired in record
               if time < outside[-1])


def test_loop_needs_more_cycles_than_its_window(tmp_path):
    with pytest.raises(SimulatorError, match="must exceed 200"):
        hdl.run_icarus(str(tmp_path), LOOP, "loop", {"tables": case("flat.tab"), "cycles": 200})


# simulator driver

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulatorError, match="not installed"):
        hdl.run_icarus(str(tmp_path), CHARGE, "charge_tb")
    with pytest.raises(SimulatorError, match="not installed"):
        hdl.run_verilator(str(tmp_path), CHARGE, "charge_tb")


# a stand-in for verilator: -V prints a version, a build writes a testbench binary that
# prints its name, and every build is counted in builds.log
STAND_IN = """#!/bin/sh
if [ "$1" = "-V" ]; then echo "Verilator stand-in 1.0"; exit 0; fi
while [ $# -gt 0 ]; do
  case "$1" in
    --Mdir) mdir="$2"; shift ;;
    --top-module) top="$2"; shift ;;
  esac
  shift
done
echo build >> "$(dirname "$0")/builds.log"
mkdir -p "$mdir"
printf '#!/bin/sh\\necho ran %s\\n' "$top" > "$mdir/V$top"
chmod +x "$mdir/V$top"
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch, put_tool):
    tools = put_tool("verilator", STAND_IN)
    monkeypatch.setattr(hdl, "VERILATOR_BUILDS", str(tmp_path / "shared"))
    return tools / "builds.log"


def test_verilator_build_is_shared(stand_in, tmp_path):
    first, _ = hdl.run_verilator(str(tmp_path / "a"), CHARGE, "charge_tb")
    second, _ = hdl.run_verilator(str(tmp_path / "b"), CHARGE, "charge_tb")
    assert first.strip() == second.strip() == "ran charge_tb"
    assert lines_in(stand_in) == 1
    hdl.run_verilator(str(tmp_path / "c"), PULL, "pull_tb")
    assert lines_in(stand_in) == 2


def test_verilator_build_follows_the_contents(stand_in, tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for path in CHARGE:
        (copy / os.path.basename(path)).write_text(open(path).read())
    sources = [str(copy / os.path.basename(path)) for path in CHARGE]
    # the same contents elsewhere share the build
    hdl.run_verilator(str(tmp_path / "a"), CHARGE, "charge_tb")
    hdl.run_verilator(str(tmp_path / "b"), sources, "charge_tb")
    assert lines_in(stand_in) == 1
    # a changed source, a changed include beside it, another top: a build each
    (copy / "needlepump.sv").write_text(open(MODEL).read() + "\n// changed\n")
    hdl.run_verilator(str(tmp_path / "c"), sources, "charge_tb")
    assert lines_in(stand_in) == 2
    (copy / "extra.svh").write_text("// included\n")
    hdl.run_verilator(str(tmp_path / "d"), sources, "charge_tb")
    assert lines_in(stand_in) == 3
    hdl.run_verilator(str(tmp_path / "e"), sources, "charge_tb")
    assert lines_in(stand_in) == 3


def test_verilator_build_without_binary_fails(stand_in, tmp_path):
    script = stand_in.parent / "verilator"
    script.write_text(STAND_IN.replace('chmod +x "$mdir/V$top"', 'rm "$mdir/V$top"'))
    with pytest.raises(SimulatorError, match="built no"):
        hdl.run_verilator(str(tmp_path / "a"), CHARGE, "charge_tb")


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(SimulatorError, match="unknown simulator"):
        hdl.run("nosim", str(tmp_path), CHARGE, "charge_tb")


def test_compile_error_fails(tmp_path):
    with pytest.raises(SimulatorError, match="iverilog failed"):
        hdl.run_icarus(str(tmp_path), [case("broken.sv")], "broken")


def test_error_message_fails_despite_zero_exit(tmp_path):
    with pytest.raises(SimulatorError, match="deliberate error"):
        hdl.run_icarus(str(tmp_path), [case("error_tb.sv")], "error_tb")
