import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import fit  # noqa: E402

FINE = [round(0.5 + 0.05 * step, 6) for step in range(41)]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# charge a model delivers at FB delay D: Q0, a step table up to 1 ns, and beyond it the
# static currents Iup and Idn, as model/needlepump.sv defines it
def model_charge(up, down, delay, q0=2e-15, table_end=1e-9, table_up=21e-15, table_down=-18e-15):
    if delay > table_end:
        return q0 + table_up + up * (delay - table_end)
    if delay < -table_end:
        return q0 + table_down + down * (delay + table_end)
    return q0 + delay * 20e-6


def charges_of(table, near=2e-9, far=3e-9):
    rows = []
    for voltage, up, down in table:
        for delay in (-far, -near, near, far):
            rows.append((voltage, delay, model_charge(up, down, delay)))
    return rows


def test_model_currents_from_steps_beyond_the_table():
    table = fit.model_currents(charges_of([(1.5, 20e-6, 19e-6)]), 2e-9, 3e-9)
    voltage, up, down = table[0]
    assert voltage == 1.5
    assert up == pytest.approx(20e-6, rel=1e-9)
    assert down == pytest.approx(19e-6, rel=1e-9)
    # Q0 and the step table hold 1 % of mismatch of their own, which must cancel
    assert fit.mismatch_pct(up, down) == pytest.approx(100 / 19.5, rel=1e-9)


def test_model_currents_swapped_step_sign_fails():
    rows = [(v, -d, q) for v, d, q in charges_of([(1.5, 20e-6, 19e-6)])]
    with pytest.raises(fit.FitError):
        fit.model_currents(rows, 2e-9, 3e-9)


def test_model_currents_missing_point_fails():
    rows = charges_of([(1.5, 20e-6, 19e-6)])[:3]
    with pytest.raises(fit.FitError):
        fit.model_currents(rows, 2e-9, 3e-9)


def test_model_currents_unknown_delay_fails():
    rows = charges_of([(1.5, 20e-6, 19e-6)]) + [(1.5, 0.5e-9, 1e-15)]
    with pytest.raises(fit.FitError):
        fit.model_currents(rows, 2e-9, 3e-9)
    with pytest.raises(fit.FitError):
        fit.model_currents(charges_of([(1.5, 20e-6, 19e-6)]), 3e-9, 2e-9)


def test_mismatch_sign_and_scale():
    assert fit.mismatch_pct(20.2e-6, 19.8e-6) == pytest.approx(2.0)
    assert fit.mismatch_pct(19.8e-6, 20.2e-6) == pytest.approx(-2.0)
    with pytest.raises(fit.FitError):
        fit.mismatch_pct(0.0, 0.0)


def test_static_currents_signs():
    table = fit.static_currents([(0.7, 20e-6), (0.9, 20.1e-6)], [(0.7, -19.9e-6), (0.9, -20e-6)])
    assert table == [(0.7, 20e-6, 19.9e-6), (0.9, 20.1e-6, 20e-6)]
    with pytest.raises(fit.FitError):
        fit.static_currents([(0.7, 20e-6)], [(0.7, 19.9e-6)])
    with pytest.raises(fit.FitError):
        fit.static_currents([(0.7, 20e-6)], [(0.9, -19.9e-6)])
    with pytest.raises(fit.FitError):
        fit.static_currents([(0.9, 20e-6), (0.7, 20e-6)], [(0.9, -20e-6), (0.7, -20e-6)])
    # below 0.7 v the sink may carry nothing, or leak the other way
    table = fit.static_currents([(0.0, 21e-6), (0.7, 20e-6)], [(0.0, 1e-12), (0.7, -19.9e-6)])
    assert table[0] == (0.0, 21e-6, -1e-12)
    with pytest.raises(fit.FitError):
        fit.static_currents([(0.0, 21e-6), (0.75, 20e-6)], [(0.0, -1e-6), (0.75, 1e-12)])


@pytest.mark.parametrize("first, second", [(1.0, -3.0), (-3.0, 1.0)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    curve = [(v, 0.0) for v in FINE]
    curve[4] = (curve[4][0], first)   # 0.7 V
    curve[36] = (curve[36][0], second)  # 2.3 V
    assert fit.worst(curve) == 3.0


def test_worst_ignores_points_outside_the_range():
    curve = [(v, 0.0) for v in FINE]
    curve[0] = (0.5, 9.0)
    curve[40] = (2.5, -9.0)
    curve[20] = (1.5, 0.5)
    assert fit.worst(curve) == 0.5


def test_worst_needs_the_whole_range():
    with pytest.raises(fit.FitError):
        fit.worst([(v, 0.0) for v in FINE if v <= 2.0])


@pytest.mark.parametrize("offset, expected", [(0.3, 0.3), (-0.4, 0.4)])
def test_agreement_takes_the_worst_difference(offset, expected):
    transistor = [(v, 0.1) for v in FINE]
    model = [(v, 0.1) for v in FINE]
    model[10] = (model[10][0], 0.1 + offset)
    model[30] = (model[30][0], 0.1 - offset / 2)
    assert fit.agreement_pp(model, transistor) == pytest.approx(expected)


def test_agreement_needs_every_transistor_point():
    transistor = [(v, 0.1) for v in FINE]
    model = [(v, 0.1) for v in FINE if abs(v - 1.5) > 1e-6]
    with pytest.raises(fit.FitError):
        fit.agreement_pp(model, transistor)


def test_reset_pulse_bounds():
    assert fit.reset_pulse(0.5e-9, 0.6e-9) == pytest.approx(0.55e-9)
    with pytest.raises(fit.FitError):
        fit.reset_pulse(-0.5e-9, 0.5e-9)
    with pytest.raises(fit.FitError):
        fit.reset_pulse(0.5e-9, 20e-9)


STATIC = [(0.0, 20.5e-6, 0.0), (1.5, 20e-6, 19e-6)]
IN_PHASE = [(0.7, 1e-15), (1.5, -2e-15)]
STEPS = [-1e-9, 1e-9]
STEP_ROWS = [(0.7, [-19e-15, 20e-15]), (2.3, [-18e-15, 19e-15])]


def test_table_file_layout(tmp_path):
    path = tmp_path / "tables.txt"
    fit.write_tables(str(path), 0.5e-9, (0.8e-9, 0.9e-9), STATIC, IN_PHASE, STEPS, STEP_ROWS,
                     [(1.5, [3e-15, -1e-15, 0.0])])
    lines = path.read_text().split("\n")
    assert float(lines[0]) == pytest.approx(0.5e-9)
    assert [float(x) for x in lines[1].split()] == pytest.approx([0.8e-9, 0.9e-9])
    assert lines[2] == "2"
    assert [float(x) for x in lines[3].split()] == pytest.approx([0.0, 20.5e-6, 0.0])
    assert lines[5] == "2"
    assert [float(x) for x in lines[7].split()] == pytest.approx([1.5, -2e-15], rel=1e-9, abs=1e-24)
    assert lines[8] == "2 2"
    assert [float(x) for x in lines[9].split()] == pytest.approx([-1e-9, 1e-9])
    assert [float(x) for x in lines[11].split()] == pytest.approx([2.3, -18e-15, 19e-15], rel=1e-9, abs=1e-24)
    assert lines[12] == "1 3"
    assert [float(x) for x in lines[13].split()] == pytest.approx([1.5, 3e-15, -1e-15, 0.0], rel=1e-9, abs=1e-24)


def test_table_file_without_wake(tmp_path):
    path = tmp_path / "tables.txt"
    fit.write_tables(str(path), 0.5e-9, (0.8e-9, 0.9e-9), STATIC, IN_PHASE, STEPS, STEP_ROWS)
    assert path.read_text().split("\n")[-2] == "0 0"


@pytest.mark.parametrize("change", [
    {"static": [(0.9, 20e-6, 19e-6), (0.7, 21e-6, 19.5e-6)]},
    {"blind": (0.8e-9, -0.1e-9)},
    {"blind": (0.8e-9,)},
    {"steps": [1e-9, -1e-9]},
    {"steps": [0.5e-9, 1e-9]},
    {"step_rows": [(0.7, [-19e-15]), (2.3, [-18e-15, 19e-15])]},
    {"step_rows": [(2.3, [-19e-15, 20e-15]), (0.7, [-18e-15, 19e-15])]},
    {"wake": [(0.7, [1e-15, 2e-15]), (1.5, [1e-15])]},
])
def test_table_file_refuses_bad_tables(tmp_path, change):
    values = {"static": STATIC, "blind": (0.8e-9, 0.9e-9), "steps": STEPS, "step_rows": STEP_ROWS, "wake": ()}
    values.update(change)
    with pytest.raises(fit.FitError):
        fit.write_tables(str(tmp_path / "t"), 0.5e-9, values["blind"], values["static"], IN_PHASE,
                         values["steps"], values["step_rows"], values["wake"])


# step runs

def test_step_schedule_layout():
    # short steps lead straight into the next one; a long one is followed by a reference
    delays, references, starts = fit.step_schedule(1, 2, [-5e-11, 5e-11, -1e-9, 1e-9], [1, 1, 2, 2], 1e-10)
    assert delays == [0, 0, 0, -5e-11, 0, 5e-11, 0, -1e-9, 0, 0, 0, 1e-9, 0, 0]
    assert references == [1, 2, 10]
    assert starts == [3, 5, 7, 11]
    with pytest.raises(fit.FitError):
        fit.step_schedule(1, 2, [0.0], [2], 1e-10)
    with pytest.raises(fit.FitError):
        fit.step_schedule(1, 2, [1e-9], [0], 1e-10)
    with pytest.raises(fit.FitError):
        fit.step_schedule(1, 0, [1e-9], [2], 1e-10)
    with pytest.raises(fit.FitError):
        fit.step_schedule(1, 2, [1e-9, 5e-11], [2], 1e-10)


def test_step_run_takes_the_steps_against_the_mean_reference():
    # references of -0.3, -0.26 and -0.22 fc, mean -0.26; a -50 ps step of -1 fc, a -1 ns
    # step of -19.5 fc with a tail of -0.3 fc and -0.08 fc, and a +1 ns step of +19.5 fc
    # with a tail of +0.3 fc
    charges = [-5.0, -0.3, -0.26, -1.26, -0.26, -19.76, -0.56, -0.34, -0.22, 19.24, 0.04, -0.26]
    cycles = [(index, charge * 1e-15) for index, charge in enumerate(charges)]
    q0, excess = fit.step_run(cycles, 1, 2, [-5e-11, -1e-9, 1e-9], [1, 2, 2], 1e-10)
    assert q0 == pytest.approx(-0.26e-15, rel=1e-9, abs=1e-24)
    assert excess[0] == (-5e-11, pytest.approx(-1.0e-15, rel=1e-9, abs=1e-24), 2)
    assert excess[1] == (-1e-9, pytest.approx(-19.88e-15, rel=1e-9, abs=1e-24), 3)
    assert excess[2] == (1e-9, pytest.approx(19.8e-15, rel=1e-9, abs=1e-24), 3)
    with pytest.raises(fit.FitError):
        fit.step_run(cycles[:-1], 1, 2, [-5e-11, -1e-9, 1e-9], [1, 2, 2], 1e-10)
    with pytest.raises(fit.FitError):
        fit.step_run([(index + 1, charge) for index, charge in cycles], 1, 2, [-5e-11, -1e-9, 1e-9],
                     [1, 2, 2], 1e-10)


def test_step_table_needs_the_same_steps():
    steps, rows = fit.step_table({1.5: [(1e-9, 20e-15, 3), (-1e-9, -19e-15, 3)],
                                  0.7: [(-1e-9, -18e-15, 3), (1e-9, 21e-15, 3)]})
    assert steps == [-1e-9, 1e-9]
    assert rows == [(0.7, [-18e-15, 21e-15]), (1.5, [-19e-15, 20e-15])]
    with pytest.raises(fit.FitError):
        fit.step_table({1.5: [(-1e-9, -19e-15, 3), (1e-9, 20e-15, 3)],
                        0.7: [(-1e-9, -18e-15, 3), (0.5e-9, 10e-15, 3)]})


def windows_of(up_ua, down_ua, steps=(-1e-9, -2.5e-10, 2.5e-10, 1e-9)):
    """Slope-bench rows of a pump with gains up_ua and down_ua."""
    excess = [(step, (up_ua if step > 0 else down_ua) * 1e-6 * step, 3) for step in steps]
    return fit.slope_rows(excess)


def test_gains_of_each_sign():
    positive, negative = fit.gains(windows_of(20.5, 19.5))
    assert positive == pytest.approx(20.5)
    assert negative == pytest.approx(19.5)


@pytest.mark.parametrize("model, transistors, expected", [
    ((20.0, 19.0), (20.2, 19.0), 1.0),
    ((20.0, 19.0), (20.0, 19.3), 1.5),
    ((19.0, 20.0), (20.0, 19.0), 5.0),
])
def test_gain_difference_takes_the_worse_sign(model, transistors, expected):
    assert fit.gain_difference_pct(windows_of(*model), windows_of(*transistors)) == pytest.approx(expected)
    assert fit.gain_difference_pct(windows_of(*transistors), windows_of(*model)) == pytest.approx(expected)


def test_gain_difference_needs_steps_of_both_signs():
    with pytest.raises(fit.FitError):
        fit.gain_difference_pct(windows_of(20, 20, steps=(1e-9, 2.5e-10)), windows_of(20, 20))


@pytest.mark.parametrize("first, second", [(0.15e-15, -0.05e-15), (-0.05e-15, 0.15e-15)])
def test_step_charge_difference_in_either_order(first, second):
    model = [(-1e-9, -20e-15 + first), (5e-11, 1e-15 + second)]
    transistors = [(-1e-9, -20e-15), (5e-11, 1e-15)]
    assert fit.step_charge_difference(model, transistors) == pytest.approx(0.15e-15, rel=1e-9, abs=1e-24)
    assert fit.step_charge_difference(transistors, model) == pytest.approx(0.15e-15, rel=1e-9, abs=1e-24)


def test_step_charge_difference_needs_the_same_steps():
    with pytest.raises(fit.FitError):
        fit.step_charge_difference([(-1e-9, 0.0), (5e-11, 0.0)], [(-1e-9, 0.0), (1e-10, 0.0)])
    with pytest.raises(fit.FitError):
        fit.step_charge_difference([(-1e-9, 0.0)], [(-1e-9, 0.0), (5e-11, 0.0)])


@pytest.mark.parametrize("first, second", [(0.01e-15, -0.002e-15), (-0.002e-15, 0.01e-15)])
def test_short_step_gain_in_either_order(first, second):
    transistors = [(-1e-9, -20e-15), (-5e-11, -1e-15), (5e-11, 1e-15), (1e-9, 20e-15)]
    model = [(-1e-9, -20.5e-15), (-5e-11, -1e-15 + first), (5e-11, 1e-15 + second), (1e-9, 20e-15)]
    # 0.01 fc in 50 ps is 0.2 ua, 1 % of 20 ua; the 1 ns step's 0.5 fc does not count
    assert fit.short_step_gain_pct(model, transistors, 1e-10) == pytest.approx(1.0)
    assert fit.short_step_gain_pct(transistors, model, 1e-10) == pytest.approx(1.0)


def test_short_step_gain_needs_short_steps():
    with pytest.raises(fit.FitError):
        fit.short_step_gain_pct([(1e-9, 0.0)], [(1e-9, 0.0)], 1e-10)
    with pytest.raises(fit.FitError):
        fit.short_step_gain_pct([(1e-9, 0.0)], [(5e-11, 0.0)], 1e-10)


# blind window

def test_threshold_finds_the_edge_that_is_taken():
    calls = []

    def taken(gap):
        calls.append(gap)
        return gap >= 0.79e-9

    found = fit.threshold(taken, 0.05e-9, 3e-9, 8)
    assert 0.79e-9 <= found <= 0.79e-9 + 2.95e-9 / 256
    assert len(calls) == 10
    with pytest.raises(fit.FitError):
        fit.threshold(lambda gap: True, 0.05e-9, 3e-9, 8)
    with pytest.raises(fit.FitError):
        fit.threshold(lambda gap: False, 0.05e-9, 3e-9, 8)
    with pytest.raises(fit.FitError):
        fit.threshold(taken, 3e-9, 0.05e-9, 8)


# wake and pull

def test_wake_excess_against_the_settled_charge():
    cycles = [(0, 40e-15), (1, -20e-15), (2, 1e-15), (3, 1e-15), (4, 1e-15)]
    q0, excess = fit.wake_excess(cycles, 2, 3)
    assert q0 == pytest.approx(1e-15, rel=1e-9, abs=1e-24)
    assert excess == pytest.approx([39e-15, -21e-15], rel=1e-9, abs=1e-24)
    with pytest.raises(fit.FitError):
        fit.wake_excess(cycles, 3, 3)
    with pytest.raises(fit.FitError):
        fit.wake_excess([(1, 0.0)] + cycles[1:], 2, 3)


def test_pull_currents_toward_the_faster_clock():
    slow, fast = fit.pull_currents(10.8e-6 * 1.02e-6, -9.8e-6 * 1.02e-6, 1.02e-6)
    assert slow == pytest.approx(10.8e-6)
    assert fast == pytest.approx(9.8e-6)
    with pytest.raises(fit.FitError):
        fit.pull_currents(1e-12, -1e-12, 0.0)


@pytest.mark.parametrize("model, expected", [((10.8e-6, 9.604e-6), 2.0), ((11.016e-6, 9.8e-6), 2.0)])
def test_pull_difference_takes_the_worse_sign(model, expected):
    assert fit.pull_difference_pct(model, (10.8e-6, 9.8e-6)) == pytest.approx(expected)
    with pytest.raises(fit.FitError):
        fit.pull_difference_pct(model, (10.8e-6, -9.8e-6))


def test_read_rows_missing_and_garbled(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_rows(str(tmp_path / "absent.dat"), 2)
    with pytest.raises(fit.FitError):
        fit.read_rows(write(str(tmp_path), "short.dat", "0.7 1e-5\n0.9\n"), 2)
    with pytest.raises(fit.FitError):
        fit.read_rows(write(str(tmp_path), "word.dat", "0.7 nan\n"), 2)
    with pytest.raises(fit.FitError):
        fit.read_rows(write(str(tmp_path), "empty.dat", "\n"), 2)
    rows = fit.read_rows(write(str(tmp_path), "good.dat", " 7.0e-01  2.0e-05 \n"), 2)
    assert rows == [[0.7, 2e-5]]


def test_read_named(tmp_path):
    values = fit.read_named(write(str(tmp_path), "pulse.dat", "width_up 5e-10\nwidth_dn 6e-10\n"))
    assert values == {"width_up": 5e-10, "width_dn": 6e-10}
    with pytest.raises(fit.FitError):
        fit.read_named(write(str(tmp_path), "bad.dat", "width_up\n"))


def test_simulators_differ():
    first = [(0.7, 0.0, 1e-15), (0.7, 1e-9, 21e-15)]
    second = [(0.7, 0.0, 1e-15), (0.7, 1e-9, 21e-15 + 5e-20)]
    assert fit.simulators_differ(first, second, 1e-19) == pytest.approx(5e-20)
    assert fit.simulators_differ(second, first, 1e-19) == pytest.approx(5e-20)
    with pytest.raises(fit.FitError):
        fit.simulators_differ(first, [(0.7, 0.0, 1e-15), (0.7, 1e-9, 22e-15)], 1e-19)
    with pytest.raises(fit.FitError):
        fit.simulators_differ(first, first[:1], 1e-19)
