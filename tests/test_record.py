import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import record  # noqa: E402
from record import RecordError  # noqa: E402

CASES = "tests/cases/record"


def load(benches):
    config = record.load_config(f"{CASES}/config.toml", ROOT)
    blocks = [(f"{CASES}/block.toml", record.load_config(f"{CASES}/block.toml", ROOT))]
    return config, record.configured_rows(config, blocks, benches)


def collect(case, corners=("hot",), benches=("charge",), at=None):
    config, rows = load(benches)
    runs = os.path.join(ROOT, CASES, case)
    return record.collect(runs, list(corners), list(benches), rows, record.drawn_cells(config), at or {})


def results(points):
    return {(point.row.name, point.corner, record.where_text(point.where)): (point.value, point.result)
            for point in points}


def write_record(tmp_path, case, kind="pvt", corners="hot", benches="charge", at=""):
    out = tmp_path / "record.rst"
    code = record.main([kind, "--runs", os.path.join(ROOT, CASES, case), "--corners", corners,
                        "--benches", benches, "--at", at, "--config", f"{CASES}/config.toml",
                        "--blocks", f"{CASES}/block.toml", "--root", ROOT, "--out", str(out)])
    return code, out.read_text() if out.exists() else None


# configuration

def test_rows_of_the_configuration_and_the_blocks():
    _, rows = load(["charge", "amp_gain"])
    by_name = {row.name: row for row in rows}
    assert set(by_name) == {"charge", "charge_small", "charge_mc", "charge_typical", "block:gain"}
    assert by_name["charge"].minimum == -10 and by_name["charge"].maximum == 10
    assert by_name["charge"].at == {"vout": [0.7, 2.3]}
    assert by_name["charge_small"].stretch
    assert by_name["block:gain"].own and by_name["block:gain"].minimum == 70


def test_missing_configuration_fails():
    with pytest.raises(RecordError):
        record.load_config(f"{CASES}/nokit.toml", ROOT)


def test_drawn_cells_come_from_the_layout_keys():
    config, _ = load(["charge"])
    assert record.drawn_cells(config) == ["amp"]


# judging

def test_judge_at_and_past_the_limits():
    row = record.Row("charge", "charge", "q_fc", minimum=-10, maximum=10)
    assert record.judge(row, 10) and record.judge(row, -10)
    assert not record.judge(row, 10.01) and not record.judge(row, -10.01)


def test_lone_maximum_met_only_by_a_negative_figure_is_missed():
    row = record.Row("mismatch", "mismatch", "worst_pct", maximum=2)
    assert record.judge(row, 1.9)
    assert not record.judge(row, -0.1)
    assert not record.judge(row, 2.1)


def test_worst_picks_the_least_margin_in_both_orders():
    both = record.Row("charge", "charge", "q_fc", minimum=-10, maximum=10)
    low = record.Row("pm", "stability", "pm_deg", minimum=55)
    high = record.Row("startup", "startup", "rise_us", maximum=3)
    for values in ([-8.0, 3.0], [3.0, -8.0]):
        assert record.worst(both, values) == -8.0
    for values in ([-2.0, 9.0], [9.0, -2.0]):
        assert record.worst(both, values) == 9.0
    for values in ([61.0, 72.0], [72.0, 61.0]):
        assert record.worst(low, values) == 61.0
    for values in ([1.2, 2.5], [2.5, 1.2]):
        assert record.worst(high, values) == 2.5


def test_limit_text():
    assert record.limit_text(record.Row("a", "b", "c", minimum=18, maximum=22, unit="uA")) == "18 to 22 uA"
    assert record.limit_text(record.Row("a", "b", "c", minimum=55, unit="deg")) == "at least 55 deg"
    assert record.limit_text(record.Row("a", "b", "c", maximum=2, unit="%")) == "at most 2 %"


def test_status_words():
    assert record.parse_status("met on the schematic") == "met"
    assert record.parse_status("missed") == "missed"
    assert record.parse_status("met on the schematic (stretch)") == "met"
    assert record.parse_status("not measured") == "not measured"
    with pytest.raises(RecordError):
        record.parse_status("passed")


def test_at_override_and_where_keys():
    assert record.parse_at("charge:vout=1.5") == {"charge": {"vout": [1.5]}}
    row = record.Row("charge", "charge", "q_fc", at={"vout": [0.7, 1.5, 2.3]})
    assert record.points_of(row, "hot", {}) == [("hot", (("vout", 0.7),)), ("hot", (("vout", 1.5),)),
                                               ("hot", (("vout", 2.3),))]
    assert record.points_of(row, "hot", {"vout": [1.5]}) == [("hot", (("vout", 1.5),))]
    assert record.parse_where("hot vout=1.5") == ("hot", (("vout", 1.5),))
    with pytest.raises(RecordError):
        record.parse_at("charge=1.5")


def test_exit_status_must_agree_with_the_table():
    rows = [record.Row("charge", "charge", "q_fc", maximum=10),
            record.Row("charge_small", "charge", "q_fc", maximum=5, stretch=True)]
    cases = [
        (1, {"charge": "met", "charge_small": "met"}, "signoff exited 1 with every row met"),
        (0, {"charge": "missed", "charge_small": "met"}, "signoff exited 0 with charge missed"),
        (3, {"charge": "met", "charge_small": "met"}, "signoff exited 3"),
        (1, {"charge": "met", "charge_small": "missed"}, None),
        (0, {"charge": "met", "charge_small": "missed"}, None),
        (1, {"charge": "missed", "charge_small": "met"}, None),
    ]
    for code, table, problem in cases:
        run = record.Run("charge", "hot", "runs/charge-hot", code=code)
        record.check_exit(run, rows, table)
        assert run.problems == ([problem] if problem else []), (code, table)


def test_escape_for_restructured_text():
    assert record.escape("a | b") == "a \\| b"
    assert record.escape("*bold*") == "\\*bold\\*"
    assert record.escape("gain_db") == "gain_db"
    assert record.escape("name_ here") == "name\\_ here"


# runs

def test_met_case():
    runs, points = collect("met")
    assert not runs[0].failed
    assert runs[0].code == 0
    assert results(points) == {
        ("charge", "hot", "vout=0.7"): (pytest.approx(-0.615252), "met"),
        ("charge", "hot", "vout=2.3"): (pytest.approx(1.18339), "met"),
        ("charge_small", "hot", "vout=0.7"): (pytest.approx(-0.615252), "met"),
        ("charge_small", "hot", "vout=2.3"): (pytest.approx(1.18339), "met"),
    }


def test_missed_case():
    runs, points = collect("missed")
    assert not runs[0].failed
    found = results(points)
    assert found[("charge", "hot", "vout=0.7")] == (pytest.approx(-0.615252), "met")
    assert found[("charge", "hot", "vout=2.3")] == (pytest.approx(12.5), "missed")
    assert found[("charge_small", "hot", "vout=2.3")] == (pytest.approx(12.5), "missed")


def test_only_the_override_voltage_is_expected():
    runs, points = collect("met", at={"charge": {"vout": [2.3]}})
    assert not runs[0].failed
    assert set(results(points)) == {("charge", "hot", "vout=2.3"), ("charge_small", "hot", "vout=2.3")}


def test_override_voltage_that_was_not_run_fails_the_run():
    runs, points = collect("met", at={"charge": {"vout": [1.5]}})
    assert runs[0].failed
    assert "table.md calls row charge met, its figures make it not measured" in runs[0].problems
    assert len(points) == 2 and {point.result for point in points} == {"run failed"}


@pytest.mark.parametrize("case, words", [
    ("no_values", "values.csv is missing"),
    ("no_table", "table.md is missing"),
    ("garbled", "values.csv:3: not a number"),
    ("garbled_log", "charge-hot.log:3: line not understood"),
    ("schematic", "amp is simulated from its schematic"),
    ("disagree", "table.md calls row charge met, its figures make it missed"),
    ("error", "signoff exited 2"),
    ("empty", "the bench printed no figure"),
    ("bad_status", "charge-hot.status: expected 'EXIT STARTED FINISHED'"),
])
def test_broken_run_fails(case, words):
    runs, points = collect(case)
    assert runs[0].failed
    assert any(words in problem for problem in runs[0].problems), runs[0].problems
    assert points and {point.result for point in points} == {"run failed"}


def test_missing_run_is_recorded_as_failed():
    runs, points = collect("met", corners=("hot", "cold"))
    assert [run.failed for run in runs] == [False, True]
    assert "the run is missing" in runs[1].problems[0]
    cold = [point for point in points if point.corner == "cold"]
    assert len(cold) == 4 and {point.result for point in cold} == {"run failed"}


def test_block_row_judged_from_the_printed_figure():
    runs, points = collect("block", corners=("hot", "cold"), benches=("amp_gain",))
    assert not any(run.failed for run in runs)
    assert results(points) == {
        ("block:gain", "hot", ""): (pytest.approx(85.506), "met"),
        ("block:gain", "cold", ""): (pytest.approx(65.2), "missed"),
    }
    assert runs[0].figures == {("hot", ()): {"gain_db": 85.506, "offset_mv": (-0.2, 0.41)}}
    assert runs[1].figures == {("cold", ()): {"gain_db": (65.2, 88.1), "offset_mv": (-0.2, 0.41)}}


# the written record

def test_record_of_met_case(tmp_path):
    code, text = write_record(tmp_path, "met")
    assert code == 0
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by bench/record.py from the runs of make pvt")
    assert "generated by bench/record.py from the runs of ``make pvt`` and must not be edited" in " ".join(
        text[:400].split())
    assert "Every run completed and every row was met at every corner, so no block stopped working" in " ".join(
        text.split())
    assert "charge_mc" in text and "charge_typical" in text
    assert "-10 to 10 fC" in text and "1.1834 fC" in text
    assert "The runs were made from revision 0000000." in " ".join(text.split())


def test_record_without_source_says_so(tmp_path):
    _, text = write_record(tmp_path, "garbled")
    assert "revision of the project that the runs were made from was not recorded" in " ".join(text.split())


def test_record_of_missed_case_names_the_miss(tmp_path):
    code, text = write_record(tmp_path, "missed")
    assert code == 1
    assert "revision 0000000 with changes that were not committed" in " ".join(text.split())
    assert "missed the row charge: 12.5 fC against -10 to 10 fC" in text
    assert "missed the stretch row charge_small" in text


def test_stretch_miss_alone_does_not_fail():
    runs, points = collect("missed")
    bad = [point.row.name for point in points if point.bad]
    assert bad == ["charge"]


@pytest.mark.parametrize("case", ["no_values", "no_table", "garbled", "error", "empty"])
def test_record_of_broken_run_fails(tmp_path, case):
    code, text = write_record(tmp_path, case)
    assert code == 1
    assert "The charge run at hot failed" in text
    assert "run failed" in text


def test_record_keeps_a_missing_run(tmp_path):
    code, text = write_record(tmp_path, "block", kind="crossed", corners="hot cold", benches="amp_gain charge")
    assert code == 1
    assert "The charge run at cold failed" in text and "the run is missing" in text
    assert "At cold, block missed the row block:gain: 65.2 dB against at least 70 dB" in text
    assert ("The rows block:gain are the drawn blocks' own rows, from tests/cases/record/block.toml"
            in " ".join(text.split()))
    assert text.count("charge-cold") >= 2
    table = text[text.index("   * - Bench\n     - hot\n     - cold"):text.index("Rows\n----")]
    assert "   * - amp_gain\n     - met\n     - missed block:gain" in table
    assert "   * - charge\n     - run failed\n     - run failed" in table


def test_unknown_corner_is_refused(tmp_path):
    code, text = write_record(tmp_path, "met", corners="nokit")
    assert code == 2 and text is None


def test_garbled_at_is_refused(tmp_path):
    code, text = write_record(tmp_path, "met", at="vout=1.5")
    assert code == 2 and text is None
