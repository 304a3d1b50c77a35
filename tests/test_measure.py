import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(low=0.5, high=2.5, step=0.05):
    count = int(round((high - low) / step)) + 1
    return [round(low + index * step, 4) for index in range(count)]


# mismatch

def test_mismatch_known_values():
    vout = sweep()
    worst, at_1v5, wide = measure.mismatch(vout, [20e-6] * len(vout), [-19.6e-6] * len(vout))
    assert worst == pytest.approx(100 * 0.4 / 19.8, rel=1e-9)
    assert at_1v5 == pytest.approx(100 * 0.4 / 19.8, rel=1e-9)
    assert wide == pytest.approx(worst)


def test_mismatch_sign_follows_larger_current():
    vout = sweep()
    _, at_1v5, _ = measure.mismatch(vout, [19.6e-6] * len(vout), [-20e-6] * len(vout))
    assert at_1v5 == pytest.approx(-100 * 0.4 / 19.8, rel=1e-9)


def test_mismatch_worst_picks_inside_range_in_both_orders():
    vout = sweep()
    for low_error, high_error in ((0.5e-6, 0.2e-6), (0.2e-6, 0.5e-6)):
        up = []
        for voltage in vout:
            if abs(voltage - 0.8) < 1e-6:
                up.append(20e-6 + low_error)
            elif abs(voltage - 2.2) < 1e-6:
                up.append(20e-6 + high_error)
            elif abs(voltage - 0.5) < 1e-6:
                up.append(22e-6)
            else:
                up.append(20e-6)
        worst, _, wide = measure.mismatch(vout, up, [-20e-6] * len(vout))
        larger = max(low_error, high_error)
        assert worst == pytest.approx(100 * larger / (20e-6 + larger / 2), rel=1e-9)
        assert wide == pytest.approx(100 * 2e-6 / 21e-6, rel=1e-9)


def test_mismatch_needs_full_sweep_and_the_1v5_point():
    with pytest.raises(MeasureError):
        vout = sweep(0.8, 2.5)
        measure.mismatch(vout, [20e-6] * len(vout), [-20e-6] * len(vout))
    with pytest.raises(MeasureError):
        vout = [0.5, 0.7, 1.4, 1.6, 2.3, 2.5]
        measure.mismatch(vout, [20e-6] * 6, [-20e-6] * 6)


def test_mismatch_dead_pump_fails():
    vout = sweep()
    with pytest.raises(MeasureError):
        measure.mismatch(vout, [0.0] * len(vout), [0.0] * len(vout))


def test_mismatch_files(tmp_path):
    vout = sweep()
    (tmp_path / "mismatch_up.dat").write_text("".join(f" {v:.10e}  2.0000000000e-05\n" for v in vout))
    (tmp_path / "mismatch_dn.dat").write_text("".join(f" {v:.10e} -1.9800000000e-05\n" for v in vout))
    figures = measure.run_mismatch(str(tmp_path))
    assert figures["at_1v5_pct"] == pytest.approx(100 * 0.2 / 19.9, rel=1e-9)


def test_mismatch_garbled_file_fails(tmp_path):
    (tmp_path / "mismatch_up.dat").write_text(" 5.0e-01 2.0e-05\n 5.5e-01 nan\n")
    (tmp_path / "mismatch_dn.dat").write_text(" 5.0e-01 -2.0e-05\n 5.5e-01 -2.0e-05\n")
    with pytest.raises(MeasureError):
        measure.run_mismatch(str(tmp_path))


def test_mismatch_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.run_mismatch(str(tmp_path))


# slope

STEPS = [-1000, -500, -250, -100, 100, 250, 500, 1000]


def test_slope_known_gain_with_offset():
    charges = [20e-6 * step * 1e-12 + 3e-15 for step in STEPS]
    assert measure.slope(STEPS, charges) == pytest.approx(20.0, rel=1e-9)


def test_slope_sign_and_scale():
    charges = [-10e-6 * step * 1e-12 for step in STEPS]
    assert measure.slope(STEPS, charges) == pytest.approx(-10.0, rel=1e-9)


def test_slope_needs_both_signs():
    with pytest.raises(MeasureError):
        measure.slope([100, 250, 500, 1000], [1e-15, 2e-15, 3e-15, 4e-15])


def test_slope_file_from_case():
    figures = measure.run_slope(os.path.join(CASES, "slope"))
    assert figures["gain_ua"] == pytest.approx(19.5, rel=1e-4)


def test_slope_garbled_file_fails(tmp_path):
    (tmp_path / "slope.dat").write_text("-1000 -2e-14\n-500\n")
    with pytest.raises(MeasureError):
        measure.run_slope(str(tmp_path))


# charge, power, start-up

def test_charge_per_cycle():
    assert measure.charge_per_cycle(-8e-15, 4) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        measure.charge_per_cycle(1e-15, 0)


def test_charge_missing_value_fails(tmp_path):
    (tmp_path / "charge.dat").write_text("cycles 4\n")
    with pytest.raises(MeasureError):
        measure.run_charge(str(tmp_path))


def test_charge_reads_ngspice_echo(tmp_path):
    (tmp_path / "charge.dat").write_text("charge_c 1.23457E-14\ncycles 4\n")
    assert measure.run_charge(str(tmp_path))["q_fc"] == pytest.approx(3.086425, rel=1e-6)


def test_power_from_source_current():
    assert measure.supply_power(-250e-6, 3.3) == pytest.approx(0.825)
    with pytest.raises(MeasureError):
        measure.supply_power(250e-6, 3.3)


def test_startup_rise_time():
    assert measure.rise_time(50e-9, 1.75e-6) == pytest.approx(1.7)
    with pytest.raises(MeasureError):
        measure.rise_time(50e-9, 40e-9)


# frequency detection

def test_pull_takes_the_smaller_in_both_orders():
    window = 1.02e-6
    assert measure.pull(11e-12, -10e-12, window) == pytest.approx(10e-12 / window * 1e6)
    assert measure.pull(10e-12, -11e-12, window) == pytest.approx(10e-12 / window * 1e6)


def test_pull_wrong_direction_is_negative():
    window = 1.02e-6
    assert measure.pull(11e-12, 10e-12, window) < 0
    assert measure.pull(-11e-12, -10e-12, window) < 0


# stability

def two_pole_probe(frequency, dc_gain, pole1, pole2, conductance=1e-6, share=0.2):
    """Probe readings of a unilateral loop with T = dc_gain/((1+s/p1)(1+s/p2))."""
    s = 2j * math.pi * frequency
    amplifier_side = share * conductance * (1 + s / (2 * math.pi * pole1))
    loop_side = (1 - share) * conductance * (1 + s / (2 * math.pi * pole1))
    transconductance = dc_gain * conductance / (1 + s / (2 * math.pi * pole2))
    total = loop_side + transconductance + amplifier_side
    returned = -(transconductance + amplifier_side) / total
    forward = loop_side / total
    probe_current = amplifier_side / total
    return returned, forward, probe_current


def expected_margin(dc_gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.hypot(1, middle / pole1) / math.hypot(1, middle / pole2)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


@pytest.mark.parametrize("pole2", [1e6, 3e6, 20e6])
def test_phase_margin_of_two_pole_loop(pole2):
    frequencies = [10 ** (3 + index / 40) for index in range(6 * 40 + 1)]
    gains = [measure.loop_gain(*two_pole_probe(f, 1000, 1e3, pole2)) for f in frequencies]
    assert measure.phase_margin(frequencies, gains) == pytest.approx(expected_margin(1000, 1e3, pole2), abs=0.3)


def test_loop_gain_recovers_bilateral_loading():
    frequency = 2e6
    returned, forward, current = two_pole_probe(frequency, 1000, 1e5, 1e7, share=0.5)
    s = 2j * math.pi * frequency
    expected = 1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e7)))
    assert abs(measure.loop_gain(returned, forward, current) - expected) < 1e-9 * abs(expected)


def test_phase_margin_rejects_positive_feedback():
    frequencies = [10 ** (3 + index / 10) for index in range(61)]
    gains = [-measure.loop_gain(*two_pole_probe(f, 1000, 1e3, 1e6)) for f in frequencies]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, gains)


def test_phase_margin_needs_gain_above_one_and_a_crossing():
    with pytest.raises(MeasureError):
        measure.phase_margin([1e3, 1e4], [0.5, 0.4])
    with pytest.raises(MeasureError):
        measure.phase_margin([1e3, 1e4], [100, 50])


def test_stability_files(tmp_path):
    frequencies = [10 ** (3 + index / 40) for index in range(6 * 40 + 1)]
    for name, pole2 in (("op1", 3e6), ("op2", 20e6)):
        voltage_lines, current_lines = [], []
        for f in frequencies:
            returned, forward, current = two_pole_probe(f, 1000, 1e3, pole2)
            voltage_lines.append(f"{f:.10e} {returned.real:.10e} {returned.imag:.10e} "
                                 f"{f:.10e} {forward.real:.10e} {forward.imag:.10e}\n")
            # ngspice reports the probe current in the opposite sense
            current_lines.append(f"{f:.10e} {-current.real:.10e} {-current.imag:.10e}\n")
        (tmp_path / f"{name}_voltage.dat").write_text("".join(voltage_lines))
        (tmp_path / f"{name}_current.dat").write_text("".join(current_lines))
    figures = measure.run_stability(str(tmp_path))
    assert figures["op1_pm_deg"] == pytest.approx(expected_margin(1000, 1e3, 3e6), abs=0.3)
    assert figures["op2_pm_deg"] == pytest.approx(expected_margin(1000, 1e3, 20e6), abs=0.3)


# command line

def test_main_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["power"]) == 1


def test_main_fails_on_missing_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 1


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    (tmp_path / "power.dat").write_text("vdd_current_a -2.5E-04\nvdd_v 3.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["power"]) == 0
    assert capsys.readouterr().out == "supply_mw = 0.825\n"


def test_main_rejects_unknown_bench():
    assert measure.main(["nokit"]) == 2
