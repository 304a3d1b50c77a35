import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import hdl  # noqa: E402
from hdl import SimulatorError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
CHARGE = [hdl.source("needlepump.sv"), hdl.source("charge_tb.sv")]
LOOP = [hdl.source("needlepump.sv"), hdl.source("loop.sv")]


def case(name):
    return os.path.join(CASES, name)


def charges(simulator, workdir, tables, points):
    """Charge per cycle in fC, keyed by (vout, delay)."""
    out = os.path.join(str(workdir), "charge.txt")
    hdl.run(simulator, str(workdir), CHARGE, "charge_tb",
            ["+tables=" + case(tables), "+points=" + case(points), "+out=" + out])
    table = {}
    with open(out) as handle:
        for line in handle:
            vout, delay, charge = (float(field) for field in line.split())
            table[(vout, delay)] = charge * 1e15
    return table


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

def test_flat_table_icarus(tmp_path):
    check_flat(charges("icarus", tmp_path, "flat.tab", "steps.txt"))


def test_flat_table_verilator(tmp_path):
    check_flat(charges("verilator", tmp_path, "flat.tab", "steps.txt"))


def test_late_feedback_pumps_into_out(tmp_path):
    table = charges("icarus", tmp_path, "matched.tab", "steps.txt")
    assert table[(1.5, 0.0)] == pytest.approx(0.0, abs=1e-6)
    assert table[(1.5, 1.0)] == pytest.approx(20.0, rel=1e-4, abs=0)
    assert table[(1.5, -1.0)] == pytest.approx(-20.0, rel=1e-4, abs=0)


def test_sloped_table_between_and_beyond_grid(tmp_path):
    table = charges("icarus", tmp_path, "sloped.tab", "sloped.txt")
    for vout in (0.2, 0.6, 1.0, 2.0, 3.0):
        # currents in uA give fC over the 1 ns steps
        iup = interpolate(vout, [0.5, 1.5, 2.5], [18.0, 20.0, 24.0])
        idn = interpolate(vout, [0.5, 1.5, 2.5], [21.0, 20.0, 17.0])
        q0 = interpolate(vout, [0.7, 2.3], [-2.0, 3.0])
        assert table[(vout, 0.0)] == pytest.approx(q0, rel=1e-4, abs=0), vout
        assert table[(vout, 1.0)] - table[(vout, 0.0)] == pytest.approx(iup, rel=1e-4, abs=0), vout
        assert table[(vout, 0.0)] - table[(vout, -1.0)] == pytest.approx(idn, rel=1e-4, abs=0), vout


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
    ("not_a_number.tab", "not a number"),
    ("truncated.tab", "not a number"),
    ("too_many.tab", "whole number from 2 to 64"),
    ("too_few.tab", "whole number from 2 to 64"),
    ("fractional_count.tab", "whole number from 2 to 64"),
    ("descending.tab", "current table v not ascending"),
    ("descending_charge.tab", "charge table v not ascending"),
    ("negative.tab", "must be positive"),
    ("zero_width.tab", "W = 0"),
    ("extra_row.tab", "text after the charge table"),
])
def test_bad_tables_fail(tmp_path, tables, reason):
    with pytest.raises(SimulatorError, match=reason):
        charges("icarus", tmp_path, tables, "steps.txt")


@pytest.mark.parametrize("points, reason", [
    ("absent.txt", "cannot open"),
    ("not_a_number.txt", "delay is missing or not a number"),
    ("odd.txt", "delay is missing or not a number"),
    ("too_late.txt", "outside half a period"),
])
def test_bad_points_fail(tmp_path, points, reason):
    with pytest.raises(SimulatorError, match=reason):
        charges("icarus", tmp_path, "flat.tab", points)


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


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(SimulatorError, match="unknown simulator"):
        hdl.run("nosim", str(tmp_path), CHARGE, "charge_tb")


def test_compile_error_fails(tmp_path):
    with pytest.raises(SimulatorError, match="iverilog failed"):
        hdl.run_icarus(str(tmp_path), [case("broken.sv")], "broken")


def test_error_message_fails_despite_zero_exit(tmp_path):
    with pytest.raises(SimulatorError, match="deliberate error"):
        hdl.run_icarus(str(tmp_path), [case("error_tb.sv")], "error_tb")
