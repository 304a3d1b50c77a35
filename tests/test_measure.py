import cmath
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


def pump(gain_positive_ua, gain_negative_ua, in_phase_c=3e-15, cycles=2):
    """Two in-phase cycles, then per step a window of cycles, of a pump with a gain for each sign."""
    steps = [0, 0] + STEPS
    charges = [in_phase_c, in_phase_c]
    for step in STEPS:
        gain = gain_positive_ua if step > 0 else gain_negative_ua
        charges.append(cycles * in_phase_c + gain * 1e-6 * step * 1e-12)
    return steps, charges, [1, 1] + [cycles] * len(STEPS)


@pytest.mark.parametrize("cycles", [1, 2, 3])
def test_slope_known_gain_of_each_sign(cycles):
    positive, negative, _ = measure.slope(*pump(19.5, 18.8, cycles=cycles))
    assert positive == pytest.approx(19.5, rel=1e-9)
    assert negative == pytest.approx(18.8, rel=1e-9)


def test_slope_is_taken_against_the_in_phase_charge():
    # a charge that every cycle carries drops out; one that only the steps carry does not
    steps, charges, cycles = pump(20.0, 20.0, in_phase_c=4e-15)
    positive, negative, _ = measure.slope(steps, charges, cycles)
    assert positive == pytest.approx(20.0, rel=1e-9)
    assert negative == pytest.approx(20.0, rel=1e-9)
    shifted = [charge if step == 0 else charge + 2e-15 for step, charge in zip(steps, charges)]
    positive, negative, _ = measure.slope(steps, shifted, cycles)
    assert positive > 20.5
    assert negative < 19.5


def test_slope_averages_the_in_phase_cycles():
    steps, charges, cycles = pump(20.0, 20.0, in_phase_c=3e-15)
    charges[0], charges[1] = 2e-15, 4e-15
    positive, negative, _ = measure.slope(steps, charges, cycles)
    assert positive == pytest.approx(20.0, rel=1e-9)
    assert negative == pytest.approx(20.0, rel=1e-9)


def test_slope_reversed_pump_reads_negative():
    positive, negative, worse = measure.slope(*pump(-10.0, -10.0))
    assert positive == pytest.approx(-10.0, rel=1e-9)
    assert negative == pytest.approx(-10.0, rel=1e-9)
    assert worse == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("positive, negative, worse", [
    (19.5, 21.0, 21.0), (21.0, 19.5, 21.0),
    (18.9, 20.6, 18.9), (20.6, 18.9, 18.9),
])
def test_slope_reports_the_sign_farther_from_nominal(positive, negative, worse):
    assert measure.slope(*pump(positive, negative))[2] == pytest.approx(worse, rel=1e-9)


def test_slope_needs_in_phase_cycles_two_steps_of_each_sign_and_whole_windows():
    steps, charges, cycles = pump(20.0, 20.0)
    with pytest.raises(MeasureError):
        measure.slope(steps[2:], charges[2:], cycles[2:])
    with pytest.raises(MeasureError):
        measure.slope(steps[:3] + steps[6:], charges[:3] + charges[6:], cycles[:3] + cycles[6:])
    with pytest.raises(MeasureError):
        measure.slope(steps, charges[:-1], cycles)
    with pytest.raises(MeasureError):
        measure.slope(steps, charges, cycles[:-1] + [1.5])
    with pytest.raises(MeasureError):
        measure.slope(steps, charges, [0] + cycles[1:])


def test_slope_file_from_case():
    figures = measure.run_slope(os.path.join(CASES, "slope"))
    assert figures["gain_pos_ua"] == pytest.approx(19.5, rel=1e-4)
    assert figures["gain_neg_ua"] == pytest.approx(18.9, rel=1e-4)
    assert figures["gain_ua"] == pytest.approx(18.9, rel=1e-4)


def test_slope_garbled_file_fails(tmp_path):
    (tmp_path / "slope.dat").write_text("0 3e-15 1\n-1000 -2e-14 2\n-500 -1e-14\n")
    with pytest.raises(MeasureError):
        measure.run_slope(str(tmp_path))
    (tmp_path / "slope.dat").write_text("0 3e-15 1\n-1000 -2e-14 2\n-500 nan 2\n")
    with pytest.raises(MeasureError):
        measure.run_slope(str(tmp_path))


def test_slope_missing_file_fails(tmp_path):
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


# enable toggle

def test_enable_step_takes_off_the_drift_in_phase():
    assert measure.enable_step(0.0482, 0.0004, 20, 75) == pytest.approx(46.7, rel=1e-9)
    assert measure.enable_step(-0.0006, -0.0002, 20, 75) == pytest.approx(0.15, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.enable_step(0.0482, 0.0004, 0, 75)


def test_enable_peak_is_the_larger_excursion_in_both_orders():
    assert measure.enable_peak(1.5, 1.67, 1.48) == pytest.approx(170.0, rel=1e-9)
    assert measure.enable_peak(1.5, 1.52, 1.33) == pytest.approx(-170.0, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.enable_peak(1.5, 1.4, 1.6)


def settling_cycles(rise_s, out_of_band, count=40, per=20e-9, settled_c=0.3e-15):
    """Window ends from the first ref edge after EN rises, with the first cycles out of band."""
    ends = [rise_s + 15e-9 + index * per for index in range(count)]
    charges = [settled_c - 8e-15 if index < out_of_band else settled_c for index in range(count)]
    return ends, charges


def test_settling_time_known_answer():
    rise = 1.215e-6
    ends, charges = settling_cycles(rise, out_of_band=12)
    assert measure.settling_time(rise, ends, charges) == pytest.approx((15e-9 + 11 * 20e-9) * 1e6)
    # a later cycle out of band counts, whatever its sign
    charges[30] += 1.5e-15
    assert measure.settling_time(rise, ends, charges) == pytest.approx((15e-9 + 30 * 20e-9) * 1e6)
    charges[30] -= 0.9e-15
    assert measure.settling_time(rise, ends, charges) == pytest.approx((15e-9 + 11 * 20e-9) * 1e6)


def test_settling_time_fails_when_not_settled_or_windows_wrong():
    rise = 1.215e-6
    ends, charges = settling_cycles(rise, out_of_band=36)
    with pytest.raises(MeasureError):
        measure.settling_time(rise, ends, charges)
    ends, charges = settling_cycles(rise, out_of_band=5)
    with pytest.raises(MeasureError):
        measure.settling_time(rise, ends[::-1], charges)
    with pytest.raises(MeasureError):
        measure.settling_time(ends[3], ends, charges)
    with pytest.raises(MeasureError):
        measure.settling_time(rise, ends, charges[:-1])
    with pytest.raises(MeasureError):
        measure.settling_time(rise, ends[:6], charges[:6])


def write_enable(folder, skip=None, cycles_text=None, rise=1.17519e-6):
    values = {"en_fall_s": 1.7519e-7, "en_rise_s": rise, "out_before_v": 1.5, "out_high_v": 1.501,
              "out_low_v": 1.33, "change_v": 0.0482, "drift_v": 0.0004, "drift_cycles": 20, "enabled_cycles": 75}
    (folder / "enable.dat").write_text("".join(f"{name} {value:.6E}\n" for name, value in values.items()
                                              if name != skip))
    if cycles_text is None:
        ends, charges = settling_cycles(1.17519e-6, out_of_band=20, count=75)
        cycles_text = "".join(f"{end:.6E} {charge:.6E}\n" for end, charge in zip(ends, charges))
    (folder / "enable_cycles.dat").write_text("* window_end_s charge_c\n" + cycles_text)


def test_enable_files(tmp_path):
    write_enable(tmp_path)
    figures = measure.run_enable(str(tmp_path))
    assert figures["step_mv"] == pytest.approx(46.7, rel=1e-6)
    assert figures["change_mv"] == pytest.approx(48.2, rel=1e-6)
    assert figures["drift_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["peak_mv"] == pytest.approx(-170.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(0.395, rel=1e-6)


def test_enable_fails_when_settling_reaches_the_drift_window(tmp_path):
    ends, charges = settling_cycles(1.17519e-6, out_of_band=60, count=75)
    write_enable(tmp_path, cycles_text="".join(f"{end:.6E} {charge:.6E}\n" for end, charge in zip(ends, charges)))
    with pytest.raises(MeasureError):
        measure.run_enable(str(tmp_path))


def test_enable_fails_when_en_rose_first(tmp_path):
    write_enable(tmp_path, rise=1.0e-7)
    with pytest.raises(MeasureError):
        measure.run_enable(str(tmp_path))


def test_enable_missing_value_fails(tmp_path):
    write_enable(tmp_path, skip="drift_v")
    with pytest.raises(MeasureError):
        measure.run_enable(str(tmp_path))


def test_enable_garbled_or_missing_cycles_fail(tmp_path):
    write_enable(tmp_path, cycles_text="1.23E-06 -8.0E-15 0\n")
    with pytest.raises(MeasureError):
        measure.run_enable(str(tmp_path))
    write_enable(tmp_path, cycles_text="")
    with pytest.raises(MeasureError):
        measure.run_enable(str(tmp_path))
    (tmp_path / "enable_cycles.dat").unlink()
    with pytest.raises(MeasureError):
        measure.run_enable(str(tmp_path))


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


def probe_readings(gain, conductance=1e-6, share=0.2):
    """Probe readings of a unilateral loop of return ratio gain at a resistive probe point."""
    amplifier_side = share * conductance
    loop_side = (1 - share) * conductance
    transconductance = gain * conductance
    total = loop_side + transconductance + amplifier_side
    returned = -(transconductance + amplifier_side) / total
    forward = loop_side / total
    probe_current = amplifier_side / total
    return returned, forward, probe_current


def rational(frequency, dc_gain, poles, zeros=()):
    s = 2j * math.pi * frequency
    gain = complex(dc_gain)
    for zero in zeros:
        gain *= 1 + s / (2 * math.pi * zero)
    for pole in poles:
        gain /= 1 + s / (2 * math.pi * pole)
    return gain


def rational_margin(dc_gain, poles, zeros=()):
    """Margin at the first fall of |T| through 1, by a scan and bisection of the loop itself."""
    def magnitude(frequency):
        return abs(rational(frequency, dc_gain, poles, zeros))

    low = 1e-6
    while magnitude(low * 1.01) >= 1:
        low *= 1.01
    high = low * 1.01
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) >= 1 else (low, middle)
    phase = sum(math.atan(low / zero) for zero in zeros) - sum(math.atan(low / pole) for pole in poles)
    return 180 + math.degrees(phase)


def grid(start, stop, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# like the replica loop: dominant pole near 0.2 hz, far below the old 1 khz start, and
# enough lag from the higher poles to take the phase at 1 khz just past -90 degrees
REPLICA = dict(dc_gain=3e7, poles=[0.2, 5e6, 300e6])


def test_phase_margin_with_dominant_pole_below_old_sweep_start():
    frequencies = grid(1e-3, 1e9)
    gains = [measure.loop_gain(*probe_readings(rational(f, **REPLICA))) for f in frequencies]
    assert measure.phase_margin(frequencies, gains) == pytest.approx(rational_margin(**REPLICA), abs=0.1)


def test_phase_margin_rejects_sweep_starting_above_dominant_pole():
    assert math.degrees(cmath.phase(rational(1e3, **REPLICA))) < -90
    frequencies = grid(1e3, 1e9)
    gains = [measure.loop_gain(*probe_readings(rational(f, **REPLICA))) for f in frequencies]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, gains)


def test_phase_margin_rejects_positive_feedback_with_low_pole():
    frequencies = grid(1e-3, 1e9)
    gains = [measure.loop_gain(*probe_readings(-rational(f, **REPLICA))) for f in frequencies]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, gains)


def test_phase_margin_follows_phase_near_minus_180_above_unity():
    # the phase dips to about -176 degrees while |T| is far above 1, then recovers
    loop = dict(dc_gain=7.5e10, poles=[0.2, 300, 30e6], zeros=[300e3])
    frequencies = grid(1e-2, 1e9)
    values = [rational(f, **loop) for f in frequencies]
    dip = min(math.degrees(cmath.phase(value)) for value in values if abs(value) > 10)
    assert -178 < dip < -174
    gains = [measure.loop_gain(*probe_readings(value)) for value in values]
    assert measure.phase_margin(frequencies, gains) == pytest.approx(rational_margin(**loop), abs=0.1)


def write_loop(folder, name, frequencies, values):
    voltage_lines, current_lines = [], []
    for frequency, value in zip(frequencies, values):
        returned, forward, current = probe_readings(value)
        voltage_lines.append(f"{frequency:.10e} {returned.real:.10e} {returned.imag:.10e} "
                             f"{frequency:.10e} {forward.real:.10e} {forward.imag:.10e}\n")
        # ngspice reports the probe current in the opposite sense
        current_lines.append(f"{frequency:.10e} {-current.real:.10e} {-current.imag:.10e}\n")
    (folder / f"{name}_voltage.dat").write_text("".join(voltage_lines))
    (folder / f"{name}_current.dat").write_text("".join(current_lines))


@pytest.mark.parametrize("worst_op1, worst_op2", [("up", "idle"), ("idle", "dn"), ("dn", "up")])
def test_stability_files_report_worst_state_and_each_state(tmp_path, worst_op1, worst_op2):
    frequencies = grid(1e-3, 1e9)
    expected = {}
    for loop, worst in (("op1", worst_op1), ("op2", worst_op2)):
        # second pole 2 mhz in the worst state, 5 and 8 mhz in the others
        others = iter([5e6, 8e6])
        for state in measure.STATES:
            poles = [0.2, 2e6 if state == worst else next(others)]
            write_loop(tmp_path, f"{loop}_{state}", frequencies, [rational(f, 3e7, poles) for f in frequencies])
            expected[f"{loop}_pm_{state}_deg"] = rational_margin(3e7, poles)
    figures = measure.run_stability(str(tmp_path))
    for name, margin in expected.items():
        assert figures[name] == pytest.approx(margin, abs=0.1)
    assert figures["op1_pm_deg"] == pytest.approx(expected[f"op1_pm_{worst_op1}_deg"], abs=0.1)
    assert figures["op2_pm_deg"] == pytest.approx(expected[f"op2_pm_{worst_op2}_deg"], abs=0.1)
    assert figures["op1_pm_deg"] == figures[f"op1_pm_{worst_op1}_deg"]
    assert figures["op2_pm_deg"] == figures[f"op2_pm_{worst_op2}_deg"]


def test_stability_missing_state_fails(tmp_path):
    frequencies = grid(1e-3, 1e9)
    for loop in ("op1", "op2"):
        for state in ("idle", "up"):
            write_loop(tmp_path, f"{loop}_{state}", frequencies, [rational(f, 3e7, [0.2, 5e6]) for f in frequencies])
    with pytest.raises(MeasureError):
        measure.run_stability(str(tmp_path))


def test_stability_garbled_file_fails(tmp_path):
    frequencies = grid(1e-3, 1e9)
    for loop in ("op1", "op2"):
        for state in measure.STATES:
            write_loop(tmp_path, f"{loop}_{state}", frequencies, [rational(f, 3e7, [0.2, 5e6]) for f in frequencies])
    path = tmp_path / "op2_dn_current.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " 1.0e-07"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.run_stability(str(tmp_path))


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
