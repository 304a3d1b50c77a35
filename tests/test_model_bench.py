import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
from conftest import lines_in  # noqa: E402

# a stand-in for ngspice: --version prints a version; -b DECK counts the run in runs.log,
# writes out.dat with the deck's first line, and prints Error when the deck asks for it
STAND_IN = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "ngspice stand-in 1"; exit 0; fi
echo run >> "$(dirname "$0")/runs.log"
head -n 1 "$2" > out.dat
if grep -q FAIL "$2"; then echo "Error: asked to fail"; fi
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch, put_tool):
    tools = put_tool("ngspice", STAND_IN)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(bench, "RUNS", str(tmp_path / "kept"))
    bench.ngspice_version.cache_clear()
    yield tools / "runs.log"
    bench.ngspice_version.cache_clear()


def deck(include, first="deck one"):
    return f"{first}\n* a comment\n.include {include}\n.lib {include} tt\n.end\n"


def test_same_run_is_made_once(stand_in, tmp_path):
    netlist = tmp_path / "a.spice"
    netlist.write_text("r1 1 0 1k\n")
    first = bench.ngspice(str(tmp_path / "one"), "steps.spice", deck(netlist))
    second = bench.ngspice(str(tmp_path / "two"), "steps.spice", deck(netlist))
    assert lines_in(stand_in) == 1
    assert first == second
    assert (tmp_path / "two" / "out.dat").read_text() == "deck one\n"
    assert "copied from" in (tmp_path / "two" / "kept_run").read_text()
    assert not (tmp_path / "one" / "kept_run").exists()


def test_contents_not_paths_or_comments_name_a_run(stand_in, tmp_path):
    one, two = tmp_path / "a.spice", tmp_path / "b.spice"
    one.write_text("r1 1 0 1k\n")
    two.write_text("* another comment\nr1 1 0 1k\n")
    bench.ngspice(str(tmp_path / "one"), "steps.spice", deck(one))
    bench.ngspice(str(tmp_path / "two"), "steps.spice", deck(two).replace("* a comment", "* other"))
    assert lines_in(stand_in) == 1
    # a changed value in an included file, or in the deck, is a new run
    two.write_text("r1 1 0 2k\n")
    bench.ngspice(str(tmp_path / "three"), "steps.spice", deck(two))
    assert lines_in(stand_in) == 2
    bench.ngspice(str(tmp_path / "four"), "steps.spice", deck(one, first="deck two"))
    assert lines_in(stand_in) == 3
    assert (tmp_path / "four" / "out.dat").read_text() == "deck two\n"


def test_nested_include_is_followed(stand_in, tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("c1 1 0 1p\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(".include inner.spice\n")
    bench.ngspice(str(tmp_path / "one"), "steps.spice", deck(outer))
    inner.write_text("c1 1 0 2p\n")
    bench.ngspice(str(tmp_path / "two"), "steps.spice", deck(outer))
    assert lines_in(stand_in) == 2


def test_lib_section_line_is_not_a_file(stand_in, tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(".lib tt\n.param x=1\n.endl tt\n")
    bench.ngspice(str(tmp_path / "one"), "steps.spice", deck(models))
    assert lines_in(stand_in) == 1


def test_failed_run_is_not_kept(stand_in, tmp_path):
    netlist = tmp_path / "a.spice"
    netlist.write_text("r1 1 0 1k\n")
    for folder in ("one", "two"):
        with pytest.raises(bench.BenchError, match="ngspice failed"):
            bench.ngspice(str(tmp_path / folder), "steps.spice", deck(netlist, first="FAIL"))
    assert lines_in(stand_in) == 2


def test_missing_include_fails(stand_in, tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.ngspice(str(tmp_path / "one"), "steps.spice", deck(tmp_path / "none.spice"))
    assert lines_in(stand_in) == 0


def test_start_up_file_names_a_run(stand_in, tmp_path, monkeypatch):
    netlist = tmp_path / "a.spice"
    netlist.write_text("r1 1 0 1k\n")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/one' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    bench.ngspice(str(tmp_path / "one"), "steps.spice", deck(netlist))
    # the project's path in sourcepath does not count, another setting does
    (init / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/two' )\n")
    bench.ngspice(str(tmp_path / "two"), "steps.spice", deck(netlist))
    assert lines_in(stand_in) == 1
    (init / ".spiceinit").write_text("set num_threads=2\n")
    bench.ngspice(str(tmp_path / "three"), "steps.spice", deck(netlist))
    assert lines_in(stand_in) == 2
