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
    assert figures["asymmetry_pct"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("positive, negative", [(20.03, 19.6), (19.6, 20.03)])
def test_asymmetry_of_the_two_signs(positive, negative):
    assert measure.asymmetry(positive, negative) == pytest.approx(2.15)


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


# dummy node

def dummy_rows(offset_v, vds_v=0.3, vdsat_v=0.14, low=0.7, high=2.3):
    return [[out, out + offset_v, vds_v, vdsat_v] for out in sweep(low, high)]


def test_dummy_state_known_values():
    error, margin = measure.dummy_state(dummy_rows(-0.055))
    assert error == pytest.approx(55.0, rel=1e-9)
    assert margin == pytest.approx(160.0, rel=1e-9)
    error, _ = measure.dummy_state(dummy_rows(0.040))
    assert error == pytest.approx(40.0, rel=1e-9)


def test_dummy_state_worst_and_least_in_both_orders():
    for first, last in ((0.060, -0.020), (-0.020, 0.060)):
        rows = dummy_rows(0.0)
        rows[0][1] += first
        rows[-1][1] += last
        rows[0][2], rows[-1][2] = (0.2, 0.25) if first > last else (0.25, 0.2)
        error, margin = measure.dummy_state(rows)
        assert error == pytest.approx(60.0, rel=1e-9)
        assert margin == pytest.approx(60.0, rel=1e-9)


def test_dummy_state_reports_a_cascode_out_of_saturation():
    rows = dummy_rows(-0.05)
    rows[0][2] = 0.13
    rows[0][3] = 0.17
    assert measure.dummy_state(rows)[1] == pytest.approx(-40.0, rel=1e-9)


def test_dummy_state_needs_the_range_and_a_vdsat():
    with pytest.raises(MeasureError):
        measure.dummy_state(dummy_rows(-0.05, high=2.2))
    with pytest.raises(MeasureError):
        measure.dummy_state(dummy_rows(-0.05, vdsat_v=0.0))


def write_dummy(folder, up_offset=-0.055, down_offset=0.045, up_vds=0.21, down_vds=0.26):
    for name, offset, vds in (("dummy_up.dat", up_offset, up_vds), ("dummy_dn.dat", down_offset, down_vds)):
        (folder / name).write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n"
                                           for row in dummy_rows(offset, vds_v=vds)))


def test_dummy_files(tmp_path):
    write_dummy(tmp_path)
    figures = measure.run_dummy(str(tmp_path))
    assert figures["error_up_mv"] == pytest.approx(55.0, rel=1e-6)
    assert figures["error_dn_mv"] == pytest.approx(45.0, rel=1e-6)
    assert figures["cascode_margin_mv"] == pytest.approx(70.0, rel=1e-6)
    write_dummy(tmp_path, up_vds=0.26, down_vds=0.21)
    assert measure.run_dummy(str(tmp_path))["cascode_margin_mv"] == pytest.approx(70.0, rel=1e-6)


def test_dummy_garbled_or_missing_file_fails(tmp_path):
    write_dummy(tmp_path)
    (tmp_path / "dummy_dn.dat").write_text(" 7.0e-01 7.4e-01 2.6e-01\n")
    with pytest.raises(MeasureError):
        measure.run_dummy(str(tmp_path))
    (tmp_path / "dummy_dn.dat").unlink()
    with pytest.raises(MeasureError):
        measure.run_dummy(str(tmp_path))


# pump current while OUT slews

def slew_static(up_a=19.7e-6, down_a=-19.7e-6, slope_a_per_v=0.0):
    return [[voltage, up_a + slope_a_per_v * (voltage - 1.5), down_a + slope_a_per_v * (voltage - 1.5)]
            for voltage in sweep(0.6, 2.4, 0.01)]


def slew_windows(up_a=20.9e-6, down_a=-19.65e-6, up_lag_v=0.010, down_lag_v=-0.0095, ramp_v_per_us=0.475):
    rows = []
    for index, voltage in enumerate(measure.SLEW_POINTS):
        start = 1e-7 + index * 1.7e-6
        stop = start + 0.1 / ramp_v_per_us * 1e-6
        rows.append([1, voltage, start, stop, up_a, up_lag_v])
        rows.append([-1, voltage, start, stop, down_a, down_lag_v])
    return rows


def test_slew_known_values():
    figures = measure.slew(slew_windows(), slew_static())
    assert figures["up_ua"] == pytest.approx(20.9, rel=1e-9)
    assert figures["dn_ua"] == pytest.approx(19.65, rel=1e-9)
    assert figures["error_pct"] == pytest.approx(100 * 1.2 / 19.7, rel=1e-9)
    assert figures["n1_lag_mv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["ramp_up_v_per_us"] == pytest.approx(0.475, rel=1e-9)
    assert figures["ramp_dn_v_per_us"] == pytest.approx(0.475, rel=1e-9)


def test_slew_static_current_is_the_mean_over_the_window():
    # two of the eleven points from 0.65 v to 0.75 v are 1.1 ua higher, and the one at 0.76 v,
    # outside the window, far higher
    static = slew_static()
    for row in static:
        if 0.735 < row[0] < 0.755:
            row[1] += 1.1e-6
        elif 0.755 < row[0] < 0.765:
            row[1] += 10e-6
    windows = slew_windows(up_a=19.7e-6, down_a=-19.7e-6)
    windows[0][4] = 19.9e-6
    assert measure.slew(windows, static)["error_pct"] == pytest.approx(0.0, abs=1e-9)
    windows[0][4] = 19.7e-6
    assert measure.slew(windows, static)["error_pct"] == pytest.approx(100 * -0.2 / 19.9, rel=1e-9)


def test_slew_worst_error_and_lag_in_both_orders():
    figures = measure.slew(slew_windows(up_a=20.2e-6, down_a=-20.5e-6, up_lag_v=0.004, down_lag_v=-0.009),
                           slew_static())
    assert figures["error_pct"] == pytest.approx(100 * 0.8 / 19.7, rel=1e-9)
    assert figures["n1_lag_mv"] == pytest.approx(-9.0, rel=1e-9)
    figures = measure.slew(slew_windows(up_a=20.5e-6, down_a=-19.5e-6, up_lag_v=0.012, down_lag_v=-0.009),
                           slew_static())
    assert figures["error_pct"] == pytest.approx(100 * 0.8 / 19.7, rel=1e-9)
    assert figures["n1_lag_mv"] == pytest.approx(12.0, rel=1e-9)
    figures = measure.slew(slew_windows(up_a=19.9e-6, down_a=-19.2e-6), slew_static())
    assert figures["error_pct"] == pytest.approx(100 * -0.5 / 19.7, rel=1e-9)


def test_slew_point_only_in_one_window_counts():
    windows = slew_windows(up_a=20.0e-6, down_a=-19.7e-6)
    windows[5][4] = -18.7e-6
    assert measure.slew(windows, slew_static())["error_pct"] == pytest.approx(100 * -1.0 / 19.7, rel=1e-9)


def test_slew_fails_on_wrong_sign_missing_or_repeated_windows():
    with pytest.raises(MeasureError):
        measure.slew(slew_windows(down_a=19.65e-6), slew_static())
    with pytest.raises(MeasureError):
        measure.slew(slew_windows(), slew_static(down_a=19.7e-6))
    with pytest.raises(MeasureError):
        measure.slew(slew_windows()[:-1], slew_static())
    windows = slew_windows()
    windows[1][0] = 1
    with pytest.raises(MeasureError):
        measure.slew(windows, slew_static())
    windows = slew_windows()
    windows[2][2], windows[2][3] = windows[2][3], windows[2][2]
    with pytest.raises(MeasureError):
        measure.slew(windows, slew_static())
    with pytest.raises(MeasureError):
        measure.slew(slew_windows(), [row for row in slew_static() if row[0] < 2.3])


def test_slew_files_from_case():
    figures = measure.run_slew(os.path.join(CASES, "slew"))
    assert figures["up_ua"] == pytest.approx(20.9, rel=1e-9)
    assert figures["dn_ua"] == pytest.approx(19.65, rel=1e-9)
    assert figures["error_pct"] == pytest.approx(100 * 1.3 / 19.7, rel=1e-9)
    assert figures["n1_lag_mv"] == pytest.approx(12.0, rel=1e-9)
    assert figures["ramp_up_v_per_us"] == pytest.approx(0.5, rel=1e-9)
    assert figures["ramp_dn_v_per_us"] == pytest.approx(0.4, rel=1e-9)


def test_slew_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "slew_static.dat").write_text((open(os.path.join(CASES, "slew", "slew_static.dat")).read()))
    (tmp_path / "slew.dat").write_text("1 0.7 9.28647E-08 2.96813E-07 2.10346E-05\n")
    with pytest.raises(MeasureError):
        measure.run_slew(str(tmp_path))
    (tmp_path / "slew.dat").unlink()
    with pytest.raises(MeasureError):
        measure.run_slew(str(tmp_path))


# leakage while disabled

def test_leakage_takes_off_the_shunt():
    assert measure.leakage(52.3e-12, -0.7e-12) == pytest.approx(0.053, rel=1e-9)
    assert measure.leakage(-1.5e-12, -2.3e-12) == pytest.approx(0.0008, rel=1e-9)
    assert measure.leakage(-5.0e-12, -0.7e-12) == pytest.approx(-0.0043, rel=1e-9)


def test_leak_files(tmp_path):
    (tmp_path / "leak.dat").write_text("out_current_a 5.22917E-11\nshunt_current_a -7E-13\n")
    assert measure.run_leak(str(tmp_path))["out_na"] == pytest.approx(0.0529917, rel=1e-6)
    (tmp_path / "leak.dat").write_text("out_current_a 5.22917E-11\n")
    with pytest.raises(MeasureError):
        measure.run_leak(str(tmp_path))
    (tmp_path / "leak.dat").write_text("out_current_a 5.22917E-11\nshunt_current_a\n")
    with pytest.raises(MeasureError):
        measure.run_leak(str(tmp_path))


def test_leak_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.run_leak(str(tmp_path))


# first in-phase cycles after acquisition

def acquire_charges(first=(23.5e-15, 4.7e-15, -3.3e-15), settled=-0.2e-15, count=33):
    return list(first) + [settled] * (count - len(first))


def test_first_charge_known_value():
    assert measure.first_charge(acquire_charges()) == pytest.approx(23.7, rel=1e-9)
    assert measure.first_charge(acquire_charges(first=(-26.3e-15, -2.4e-15))) == pytest.approx(-26.1, rel=1e-9)


def test_first_charge_worst_in_both_orders():
    assert measure.first_charge(acquire_charges(first=(5e-15, -8e-15))) == pytest.approx(-7.8, rel=1e-9)
    assert measure.first_charge(acquire_charges(first=(-5e-15, 8e-15))) == pytest.approx(8.2, rel=1e-9)


def test_first_charge_reference_is_the_mean_of_cycles_30_to_33():
    charges = acquire_charges(first=(10e-15,), settled=0.0)
    charges[29:33] = [1e-15, 2e-15, 3e-15, 2e-15]
    charges[28] = 9e-15
    assert measure.first_charge(charges) == pytest.approx(8.0, rel=1e-9)
    # a cycle beyond the tenth is no first cycle
    charges = acquire_charges(first=(0.0,) * 10 + (20e-15,), settled=0.0)
    assert measure.first_charge(charges) == pytest.approx(0.0, abs=1e-12)


def test_first_charge_needs_the_reference_cycles():
    with pytest.raises(MeasureError):
        measure.first_charge(acquire_charges(count=32))


LOCK = 405e-9
PERIOD = 20e-9


def dummy_error(amplitude_v=-0.0710, tau_s=40e-9, kick_v=-1.2e-3, stop_s=1066e-9):
    """DUMMY error on a 1 ns grid: held before LOCK, then an exponential decay with a kick after each edge."""
    times, errors = [], []
    for index in range(int(round(stop_s / 1e-9)) + 1):
        time = index * 1e-9
        if time <= LOCK:
            error = amplitude_v
        else:
            error = amplitude_v * math.exp(-(time - LOCK) / tau_s)
            if (time - LOCK + 1e-15) % PERIOD < 2e-9:
                error += kick_v
        times.append(time)
        errors.append(error)
    return times, errors


def test_recovery_known_value_ignores_the_kicks():
    # |error| falls through 1 mV at 40 ns * ln(71) = 170.5 ns
    times, errors = dummy_error()
    assert measure.recovery(times, errors, LOCK, PERIOD) == pytest.approx(171.0, abs=1e-6)
    times, errors = dummy_error(amplitude_v=0.0710, kick_v=1.2e-3)
    assert measure.recovery(times, errors, LOCK, PERIOD) == pytest.approx(171.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.recovery(times, errors, LOCK, PERIOD, blank=0.0)


def test_recovery_takes_the_last_excursion():
    times, errors = dummy_error()
    index = times.index(next(time for time in times if time >= LOCK + 250e-9))
    errors[index] = 2e-3
    assert measure.recovery(times, errors, LOCK, PERIOD) == pytest.approx(251.0, abs=1e-6)


def test_recovery_fails_when_not_recovered_or_nothing_to_recover():
    times, errors = dummy_error(tau_s=400e-9)
    with pytest.raises(MeasureError):
        measure.recovery(times, errors, LOCK, PERIOD)
    times, errors = dummy_error(amplitude_v=0.5e-3)
    with pytest.raises(MeasureError):
        measure.recovery(times, errors, LOCK, PERIOD)
    times, errors = dummy_error()
    with pytest.raises(MeasureError):
        measure.recovery(times[::-1], errors[::-1], LOCK, PERIOD)
    with pytest.raises(MeasureError):
        measure.recovery(times[500:], errors[500:], LOCK, PERIOD)


def write_acquire(folder, values=None, cycles_text=None, tau_s=40e-9):
    values = {"lock_s": LOCK, "period_s": PERIOD} if values is None else values
    (folder / "acquire.dat").write_text("".join(f"{name} {value:.6E}\n" for name, value in values.items()))
    if cycles_text is None:
        up = acquire_charges()
        down = acquire_charges(first=(-26.3e-15, -2.4e-15), settled=-0.21e-15)
        cycles_text = "".join(f"{index} {charge_up:.6E} {charge_down:.6E}\n"
                              for index, (charge_up, charge_down) in enumerate(zip(up, down), 1))
    (folder / "acquire_cycles.dat").write_text("* cycle charge_up_c charge_dn_c\n" + cycles_text)
    times, errors_up = dummy_error(tau_s=tau_s)
    _, errors_down = dummy_error(amplitude_v=0.043, tau_s=tau_s / 2, kick_v=-1.2e-3)
    (folder / "acquire_error.dat").write_text("".join(f" {time:.10e} {up:.10e} {down:.10e}\n"
                                                      for time, up, down in zip(times, errors_up, errors_down)))


def test_acquire_files(tmp_path):
    write_acquire(tmp_path)
    figures = measure.run_acquire(str(tmp_path))
    assert figures["first_fc"] == pytest.approx(23.7, rel=1e-6)
    assert figures["first_dn_fc"] == pytest.approx(-26.09, rel=1e-6)
    assert figures["recover_ns"] == pytest.approx(171.0, abs=1e-6)
    # 20 ns * ln(43) = 75.2 ns
    assert figures["recover_dn_ns"] == pytest.approx(76.0, abs=1e-6)


def test_acquire_fails_on_late_recovery_or_bad_files(tmp_path):
    write_acquire(tmp_path, tau_s=150e-9)
    with pytest.raises(MeasureError):
        measure.run_acquire(str(tmp_path))
    write_acquire(tmp_path, values={"lock_s": LOCK})
    with pytest.raises(MeasureError):
        measure.run_acquire(str(tmp_path))
    write_acquire(tmp_path, cycles_text="1 2.3E-14 -2.6E-14\n3 4.7E-15 -2.4E-15\n")
    with pytest.raises(MeasureError):
        measure.run_acquire(str(tmp_path))
    write_acquire(tmp_path, cycles_text="1 2.3E-14\n")
    with pytest.raises(MeasureError):
        measure.run_acquire(str(tmp_path))
    write_acquire(tmp_path)
    (tmp_path / "acquire_error.dat").unlink()
    with pytest.raises(MeasureError):
        measure.run_acquire(str(tmp_path))
