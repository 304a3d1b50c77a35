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


# charges a pump with Iup, Idn, reset pulse W and in-phase residual Qr delivers at FB delay D
def pump_charge(up, down, width, residual, delay):
    if delay >= 0:
        return up * (delay + width) - down * width + residual
    return up * width - down * (width - delay) + residual


def charges_of(table, width=0.5e-9, residual=2e-15, step=1e-9):
    rows = []
    for voltage, up, down in table:
        for delay in (-step, 0.0, step):
            rows.append((voltage, delay, pump_charge(up, down, width, residual, delay)))
    return rows


def test_model_currents_from_phase_steps():
    table = fit.model_currents(charges_of([(1.5, 20e-6, 19e-6)]), 1e-9)
    voltage, up, down = table[0]
    assert voltage == 1.5
    assert up == pytest.approx(20e-6, rel=1e-9)
    assert down == pytest.approx(19e-6, rel=1e-9)
    # the sum of both signs holds the reset pulse and the residual, which the fit must not use
    assert fit.mismatch_pct(up, down) == pytest.approx(100 / 19.5, rel=1e-9)


def test_model_currents_swapped_step_sign_fails():
    rows = [(v, -d, q) for v, d, q in charges_of([(1.5, 20e-6, 19e-6)])]
    with pytest.raises(fit.FitError):
        fit.model_currents(rows, 1e-9)


def test_model_currents_missing_point_fails():
    rows = charges_of([(1.5, 20e-6, 19e-6)])[:2]
    with pytest.raises(fit.FitError):
        fit.model_currents(rows, 1e-9)


def test_model_currents_unknown_delay_fails():
    rows = charges_of([(1.5, 20e-6, 19e-6)]) + [(1.5, 0.5e-9, 1e-15)]
    with pytest.raises(fit.FitError):
        fit.model_currents(rows, 1e-9)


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


def test_settled_charge_drops_the_first_cycles():
    cycles = [(0, 5e-15), (1, 2e-15), (2, 1.2e-15), (3, 1e-15), (4, 1e-15), (5, 1.3e-15)]
    assert fit.settled_charge(cycles, 3) == pytest.approx(1.1e-15)
    with pytest.raises(fit.FitError):
        fit.settled_charge(cycles[:4], 3)
    with pytest.raises(fit.FitError):
        fit.settled_charge([(0, 1e-15), (2, 1e-15), (3, 1e-15)], 0)


def test_reset_pulse_bounds():
    assert fit.reset_pulse(0.5e-9, 0.6e-9) == pytest.approx(0.55e-9)
    with pytest.raises(fit.FitError):
        fit.reset_pulse(-0.5e-9, 0.5e-9)
    with pytest.raises(fit.FitError):
        fit.reset_pulse(0.5e-9, 20e-9)


def test_table_file_layout(tmp_path):
    path = tmp_path / "tables.txt"
    fit.write_tables(str(path), 0.5e-9, [(0.7, 20e-6, 19e-6), (0.9, 21e-6, 19.5e-6)], [(0.7, 1e-15), (1.5, -2e-15)])
    lines = path.read_text().split("\n")
    assert float(lines[0]) == pytest.approx(0.5e-9)
    assert lines[1] == "2"
    assert [float(x) for x in lines[2].split()] == pytest.approx([0.7, 20e-6, 19e-6])
    assert lines[4] == "2"
    assert [float(x) for x in lines[6].split()] == pytest.approx([1.5, -2e-15])


def test_table_file_refuses_descending_voltage(tmp_path):
    with pytest.raises(fit.FitError):
        fit.write_tables(str(tmp_path / "t"), 0.5e-9, [(0.9, 20e-6, 19e-6), (0.7, 21e-6, 19.5e-6)], [(0.7, 0), (1.5, 0)])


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
