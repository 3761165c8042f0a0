import pytest

from nukta_rail import trim_bench
from nukta_rail.measure import MeasurementError

CORE = ".subckt ref_core vdd vdd_start vss fb_sense vg idac\n.ends ref_core\n"
LEAF = ".subckt pass_dev vdd vg vout\n.ends\n"


def write_netlist(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


# DECK

def test_deck_takes_the_core_from_the_given_netlist(tmp_path):
    netlist = write_netlist(tmp_path, LEAF + CORE)
    deck = trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project")
    text = deck.read_text()
    assert f".include {netlist}\n" in text
    assert "ref_core.spice" not in text
    assert "trim_pins dcode={dcode} pcode={pcode}" in text
    assert ".save v(vout)" in text


def test_deck_runs_in_the_given_mode(tmp_path):
    netlist = write_netlist(tmp_path, LEAF + CORE)
    low = trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project", name="low").read_text()
    high = trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project", "1",
                                 name="high").read_text()
    assert ".param lcen=0\n" in low
    assert ".param lcen=1\n" in high
    assert "lcen={lcen}" in high


@pytest.mark.parametrize("text, mode", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_mode_from_the_signoff_parameter(text, mode):
    assert trim_bench.check_mode(text) == mode


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "", "high", None])
def test_garbled_mode_fails(text):
    with pytest.raises(MeasurementError):
        trim_bench.check_mode(text)


def test_netlist_without_the_core_fails(tmp_path):
    netlist = write_netlist(tmp_path, LEAF)
    with pytest.raises(MeasurementError):
        trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project")
    assert not (tmp_path / "trim.sp").exists()


def test_netlist_with_the_core_twice_fails(tmp_path):
    netlist = write_netlist(tmp_path, CORE + LEAF + CORE.upper())
    with pytest.raises(MeasurementError):
        trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project")


def test_a_core_by_another_name_does_not_count(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt ref_core_lvs a b\n.ends\n" + LEAF)
    with pytest.raises(MeasurementError):
        trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        trim_bench.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "none.spice", "/project")


# NGSPICE OUTPUT

@pytest.mark.parametrize("line", [
    "Error: no such vector vout",
    "ngspice 12 -> Error: unknown parameter",
    "foo: no such command available in ngspice",
    "doAnalyses: TRAN:  Timestep too small",
    "run simulation(s) aborted",
])
def test_failure_lines_are_caught(line):
    assert trim_bench.FAILURE.match(line.split("->", 1)[-1])


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "No. of Data Rows : 34",
])
def test_ordinary_lines_pass(line):
    assert not trim_bench.FAILURE.match(line.split("->", 1)[-1])


# NODESETS

def test_nodesets_from_wrnodev(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n* Circuit: t\n"
                    ".ic v(vdd) = 1.79994\n.ic v(xdut.xloop.xcore.xamp_tail) = 0.8561\n")
    text = trim_bench.nodesets(path)
    assert text.splitlines() == [".nodeset v(vdd)=1.79994",
                                 ".nodeset v(xdut.xloop.xcore.xamp_tail)=0.8561"]


def test_nodesets_garbled_line_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(".ic v(vdd) = 1.8\n.ic i(vsrc) = 2e-5\n")
    with pytest.raises(MeasurementError):
        trim_bench.nodesets(path)


def test_nodesets_not_a_number_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(".ic v(vdd) = nan\n")
    with pytest.raises(MeasurementError):
        trim_bench.nodesets(path)


def test_nodesets_missing_or_empty_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim_bench.nodesets(tmp_path / "none.txt")
    (tmp_path / "nodes.txt").write_text("* Circuit: t\n")
    with pytest.raises(MeasurementError):
        trim_bench.nodesets(tmp_path / "nodes.txt")


def test_deck_carries_codes_and_nodesets(tmp_path):
    netlist = write_netlist(tmp_path, CORE)
    deck = trim_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, "/project",
                                 name="trimmed", codes=(3, 29), nodeset=tmp_path / "seed.spice")
    text = deck.read_text()
    assert deck.name == "trimmed.sp"
    assert ".param dcode=3\n.param pcode=29\n" in text
    assert f".include {tmp_path / 'seed.spice'}\n" in text


# SAME PART

def test_same_part_within_half_a_millivolt():
    trim_bench.same_part(1.2003, 1.2000, "reading")
    trim_bench.same_part(1.2000, 1.2003, "reading")


@pytest.mark.parametrize("vout, solved", [(1.2010, 1.2000), (1.2000, 1.2010)])
def test_different_parts_fail(vout, solved):
    with pytest.raises(MeasurementError):
        trim_bench.same_part(vout, solved, "reading")
