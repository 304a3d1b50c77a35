import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import cost  # noqa: E402
from cost import CostError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "cost")


def case(name):
    return cost.read_trace(os.path.join(CASES, name))


def test_groups_by_bench_fault_check_and_tests():
    totals = cost.groups(case("run.json")["processes"], "/ci")
    assert totals == {
        ("needlepump", "charge"): (pytest.approx(40.5), 2),
        ("needlepump", "model"): (pytest.approx(58.0), 1),
        ("needlepump", "fault model_step_row"): (pytest.approx(20.0), 1),
        ("core", "drc"): (pytest.approx(5.0), 0),
        ("tests", "unit tests"): (pytest.approx(7.0), 0),
        ("layout", "make layout"): (pytest.approx(3.0), 0),
        ("other", "signoff, make, pip and shells"): (pytest.approx(4.0), 0),
    }


def test_table_adds_up_and_gives_seconds_per_run():
    text = cost.table(case("run.json"), "/ci")
    charge = next(line for line in text.splitlines() if " charge " in line).split()
    assert charge[-3:] == ["2", "40", "20"]
    last = text.splitlines()[-1].split()
    assert last[0] == "all" and last[1] == "138" and "600" in last


def test_costliest_first_in_both_orders():
    for name in ("small_first.json", "large_first.json"):
        rows = cost.table(case(name), "/ci").splitlines()[1:3]
        assert [row.split()[1] for row in rows] == ["slope", "top"]


def test_folder_outside_the_run_is_not_placed():
    assert cost.place("/tmp/pytest-of-ci/x", "/ci") is None
    assert cost.place("/ci/build/signoff/op1/lvs", "/ci") == ("op1", "lvs", None)
    assert cost.place("/ci/build/signoff/needlepump/spec/slope/fast_vout_2.3", "/ci") == (
        "needlepump", "slope", "fast_vout_2.3")


@pytest.mark.parametrize("name", ["garbled.json", "no_cpu.json", "negative.json", "no_processes.json", "missing.json"])
def test_bad_trace_fails(name):
    with pytest.raises(CostError):
        case(name)
    assert cost.main(["table", os.path.join(CASES, name)]) == 1


def test_trace_keeps_the_command_and_its_children(tmp_path):
    out = tmp_path / "trace.json"
    code = cost.main(["trace", str(out), "--period", "0.05", "--", sys.executable, "-c",
                      "import subprocess, sys, time; subprocess.run([sys.executable, '-c', "
                      "'import time; t = time.process_time()\\nwhile time.process_time() - t < 0.6: pass']); "
                      "time.sleep(0.2); sys.exit(3)"])
    assert code == 3
    data = cost.read_trace(str(out))
    assert data["status"] == 3
    busy = max(process["cpu"] for process in data["processes"])
    assert 0.4 <= busy <= 1.0
    assert len(data["processes"]) >= 2
