import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import figures  # noqa: E402


def values_file(folder, text):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write(text)
    return str(folder)


def test_read_values_groups_by_row(tmp_path):
    run = values_file(tmp_path, "row,where,value,unit,netlist\n"
                                "charge,typical vout=0.7,-0.6,fC,schematic\n"
                                "charge,slow vout=0.7,1.2,fC,schematic\n"
                                "power,typical,0.81,mW,schematic\n")
    values = figures.read_values(run)
    assert values["charge"] == [("typical vout=0.7", -0.6), ("slow vout=0.7", 1.2)]
    assert values["power"] == [("typical", 0.81)]


def test_read_values_missing_and_garbled(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_values(str(tmp_path / "absent"))
    with pytest.raises(figures.FigureError):
        figures.read_values(values_file(tmp_path / "word", "row,where,value,unit,netlist\npower,typical,high,mW,x\n"))
    with pytest.raises(figures.FigureError):
        figures.read_values(values_file(tmp_path / "header", "name,value\npower,0.8\n"))


@pytest.mark.parametrize("order", [1, -1])
def test_typical_takes_the_typical_corner_at_1v5(order):
    points = [("slow vout=1.5", 9.0), ("typical vout=0.7", 1.0), ("typical vout=1.5", 2.0), ("fast vout=1.5", 3.0)]
    assert figures.typical_of(points[::order], {}) == 2.0


def test_typical_of_a_single_figure_and_of_a_statistic():
    assert figures.typical_of([("slow", 5.0), ("typical", 4.0)], {}) == 4.0
    assert figures.typical_of([("typical, 3sigma", -2.0), ("typical, 3sigma", 3.0)], {"statistic": "3sigma"}) == 0.5
    assert figures.typical_of([("slow", 5.0)], {}) is None
    samples = [("typical sample 1", 1.4), ("typical sample 2", 1.6), ("slow", 3.0)]
    assert figures.typical_of(samples, {}) == pytest.approx(1.5)


def test_limit_text():
    assert figures.limit_text({"min": -10, "max": 10}) == "-10 to 10"
    assert figures.limit_text({"min": 55}) == "at least 55"
    assert figures.limit_text({"max": 1.1}) == "at most 1.1"
    assert figures.limit_text({}) == "none"


def test_source_of():
    assert figures.source_of({"figure": "model.agreement_pp"}) == "model"
    assert figures.source_of({"figure": "mismatch.worst_pct"}) == "extracted"


def test_slope_rows_skip_comments_and_refuse_garble(tmp_path):
    path = tmp_path / "slope.dat"
    path.write_text("* step_ps charge_c cycles\n0 -1e-15 1\n100 1e-15 3\n")
    assert figures.slope_rows(str(path)) == [[0, -1e-15, 1], [100, 1e-15, 3]]
    path.write_text("* only a comment\n")
    with pytest.raises(figures.FigureError):
        figures.slope_rows(str(path))
    path.write_text("100 1e-15\n")
    with pytest.raises(figures.FigureError):
        figures.slope_rows(str(path))
    with pytest.raises(figures.FigureError):
        figures.slope_rows(str(tmp_path / "absent.dat"))
