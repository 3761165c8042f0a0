import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nukta_rail import mismatch_split as split
from nukta_rail.mismatch_split import SplitError

KIT = """\
.subckt  dev_a d g s b  mult=1
.param  l = 1 w = 1
Mdev_a d g s b model_a l = {l} w = {w}
+ delvto = {vth_mc + mm_a*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model model_a nmos level = 54
.ends dev_a

.subckt dev_b r0 r1 b mult=1 l=1
x0 r0 r1 b dev_a l=l w=2.85 mult=mult
.ends dev_b

.subckt dev_c r0 r1 mult=1
r0 r0 r1 {1k*(1+mm_c*mc_mm_switch*AGAUSS(0,1.0,1))}
.ends dev_c
"""

LEAF = """\
** sch_path: leaf.sch
.subckt leaf vdd vss
XMA a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XMB b b vss vss sky130_fd_pr__nfet_01v8 L = 1 W = 2 m=1
XR1 a vdd vss sky130_fd_pr__res_high_po_2p85 l=20 mult=1 m=1
XSUB a b other_cell
Cw1 a vss 2f m=1
.ends
"""


# QUIET MODELS

def test_quiet_models_rename_and_switch_off_but_keep_the_draws():
    text = split.quiet_models([KIT], ["dev_b"])
    assert ".subckt  dev_a_quiet d g s b" in text
    assert ".subckt dev_b_quiet r0 r1 b" in text
    assert ".ends dev_a_quiet" in text and ".ends dev_b_quiet" in text
    assert "x0 r0 r1 b dev_a_quiet l=l" in text
    assert "mm_a*0*AGAUSS(0,1.0,1)" in text
    assert not re.search(r"(?i)mc_mm_switch", text)
    assert "dev_c" not in text


def test_quiet_models_switch_is_matched_in_any_case():
    text = split.quiet_models([KIT], ["DEV_C"])
    assert "mm_c*0*AGAUSS" in text


def test_quiet_models_missing_device_fails():
    with pytest.raises(SplitError, match="no such subcircuit"):
        split.quiet_models([KIT], ["dev_d"])


def test_quiet_models_without_a_switch_fail():
    with pytest.raises(SplitError, match="switch"):
        split.quiet_models([KIT.replace("MC_MM_SWITCH", "1").replace("mc_mm_switch", "1")],
                           ["dev_b"])


def test_unterminated_subcircuit_fails():
    with pytest.raises(SplitError, match="no .ends"):
        split.subckt_blocks(".subckt dev_a d g s b\nM1 d g s b m\n")


# CONFINED NETLISTS

def test_instance_type_skips_quoted_parameters():
    line = "XMA a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad='int((nf+1)/2) * W/nf * 0.29'"
    assert split.instance_type(line) == "sky130_fd_pr__nfet_01v8"
    assert split.instance_type("xc0 r0 b cap_p2ps w = {weff} l = 2") == "cap_p2ps"
    assert split.instance_type("Cw1 a vss 2f m=1") is None


def test_confine_quiets_every_kit_device_outside_the_group():
    text = split.confine(LEAF, {"XMB"})
    assert "XMA a b vss vss sky130_fd_pr__nfet_01v8_quiet L=1" in text
    assert "XMB b b vss vss sky130_fd_pr__nfet_01v8 L = 1" in text
    assert "sky130_fd_pr__res_high_po_2p85_quiet l=20" in text
    assert "XSUB a b other_cell\n" in text
    assert "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'" in text


def test_confine_to_every_and_to_nothing():
    assert split.confine(LEAF, split.EVERY) == LEAF
    assert split.confine(LEAF, set()).count("_quiet") == 3


def test_confine_to_an_unknown_instance_fails():
    with pytest.raises(SplitError, match="XMZ"):
        split.confine(LEAF, {"XMA", "XMZ"})


def test_every_named_device_is_in_its_cell():
    cells = Path("build/cells")
    if not all((cells / f"{cell}.spice").is_file() for cell in split.CELLS):
        pytest.skip("run make netlists first")
    for group, selection in split.GROUPS.items():
        for cell, keep in selection.items():
            split.confine((cells / f"{cell}.spice").read_text(), keep)


def test_write_group_builds_ref_core_from_the_confined_leaves(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in split.CELLS:
        (cells / f"{cell}.spice").write_text(LEAF.replace(".subckt leaf", f".subckt {cell}"))
    core = tmp_path / "ref_core.spice"
    core.write_text(".subckt ref_core vdd vss\nxamp vdd vss error_amp\ncw_vg vg vss 20f\n.ends\n")
    split.GROUPS["test_group"] = {"error_amp": {"XMA"}}
    try:
        split.write_group("test_group", cells, core, tmp_path / "out")
    finally:
        del split.GROUPS["test_group"]
    amp = (tmp_path / "out/error_amp.spice").read_text()
    assert amp.count("_quiet") == 2 and "XMA a b vss vss sky130_fd_pr__nfet_01v8 L=1" in amp
    assert (tmp_path / "out/divider.spice").read_text().count("_quiet") == 3
    lvs = (tmp_path / "out/ref_core.spice").read_text()
    assert "cw_vg" not in lvs and "Cw1" not in lvs
    assert ".subckt error_amp" in lvs and ".subckt divider" not in lvs


def test_write_group_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SplitError, match="missing"):
        split.write_group("error_amp", tmp_path, tmp_path / "ref_core.spice", tmp_path / "out")


# READING RUNS

CONDITION = split.Condition("c", "test", "bench/tt_x_1", ("pm_deg", "psrr_db"), (), "")


def write_sample(spec, number, pm, psrr, seed=None):
    folder = spec / f"bench/tt_x_1_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed or number} \n.end\n")
    (folder / "run.log").write_text(f"vout_v = 1.2\ngain_100k           =  -2.2e+01\npsrr_db = {psrr}\n")
    (folder / "post.log").write_text(f"ugf_mhz = 1.6\npm_deg = {pm}\n")


def test_read_samples_known_answer(tmp_path):
    for number, (pm, psrr) in enumerate([(52.5, 22.0), (49.0, 21.5), (55.0, 23.0)], 1):
        write_sample(tmp_path, number, pm, psrr)
    values = split.read_samples(tmp_path, CONDITION, 3)
    assert values == {"pm_deg": [52.5, 49.0, 55.0], "psrr_db": [22.0, 21.5, 23.0]}


def test_read_samples_missing_sample_fails(tmp_path):
    write_sample(tmp_path, 1, 50, 22)
    write_sample(tmp_path, 3, 50, 22)
    with pytest.raises(SplitError, match="missing"):
        split.read_samples(tmp_path, CONDITION, 3)


def test_read_samples_extra_sample_fails(tmp_path):
    for number in (1, 2, 3):
        write_sample(tmp_path, number, 50, 22)
    with pytest.raises(SplitError, match="more samples"):
        split.read_samples(tmp_path, CONDITION, 2)


def test_read_samples_wrong_seed_fails(tmp_path):
    write_sample(tmp_path, 1, 50, 22, seed=7)
    with pytest.raises(SplitError, match="seed"):
        split.read_samples(tmp_path, CONDITION, 1)


def test_read_samples_missing_figure_fails(tmp_path):
    write_sample(tmp_path, 1, 50, 22)
    log = tmp_path / "bench/tt_x_1_sample_1/run.log"
    log.write_text("vout_v = 1.2\noperating point not regulating\n")
    with pytest.raises(SplitError, match="no psrr_db"):
        split.read_samples(tmp_path, CONDITION, 1)


@pytest.mark.parametrize("text", ["pm_deg = 5x.1", "pm_deg = nan"])
def test_read_samples_garbled_figure_fails(tmp_path, text):
    write_sample(tmp_path, 1, 50, 22)
    (tmp_path / "bench/tt_x_1_sample_1/post.log").write_text(text + "\n")
    with pytest.raises(SplitError, match="pm_deg"):
        split.read_samples(tmp_path, CONDITION, 1)


def test_read_samples_figure_printed_twice_fails(tmp_path):
    write_sample(tmp_path, 1, 50, 22)
    (tmp_path / "bench/tt_x_1_sample_1/post.log").write_text("pm_deg = 50\npm_deg = 51\n")
    with pytest.raises(SplitError, match="twice"):
        split.read_samples(tmp_path, CONDITION, 1)


# STATISTICS AND CHECKS

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]])
def test_spread_known_answer_in_both_orders(values):
    item = split.spread(values)
    assert item.mean == pytest.approx(2.5)
    assert item.sigma == pytest.approx(1.2909944, rel=1e-6)
    assert (item.low, item.high) == (1.0, 4.0)


def test_root_sum_square():
    assert split.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


def results_for(none, every):
    figures = {condition.name: {figure: None for figure in condition.figures}
               for condition in split.CONDITIONS}
    out = {}
    for group, values in (("none", none), ("all", every)):
        out[group] = {name: {figure: list(values) for figure in figures[name]} for name in figures}
    return out


def test_check_mechanism_passes_on_equal_runs():
    results = results_for([5.0, 5.0, 5.0], [4.0, 5.0, 7.0])
    lines = split.check_mechanism(results, results["all"])
    assert len(lines) == 2 + sum(len(condition.figures) for condition in split.CONDITIONS)


def test_check_mechanism_fails_when_nothing_still_spreads():
    results = results_for([5.0, 5.1, 5.0], [4.0, 5.0, 7.0])
    with pytest.raises(SplitError, match="nothing"):
        split.check_mechanism(results, results["all"])


def test_check_mechanism_fails_when_everything_differs_from_the_plain_run():
    results = results_for([5.0, 5.0, 5.0], [4.0, 5.0, 7.0])
    plain = results_for([5.0, 5.0, 5.0], [4.0, 5.0, 7.1])["all"]
    with pytest.raises(SplitError, match="everything"):
        split.check_mechanism(results, plain)


def test_table_adds_the_block_sigmas():
    groups = ["all", *split.CELLS]
    results = {}
    for index, group in enumerate(groups):
        step = 2.0 if group in ("error_amp", "ptat_gen") else 0.0
        values = [10.0 - step, 10.0, 10.0 + step]
        results[group] = {condition.name: {figure: values for figure in condition.figures}
                          for condition in split.CONDITIONS}
    text = split.table(results, groups)
    assert "| root sum of squares, blocks | | 2.828 | | |" in text
    assert "| error_amp | 10.00 | 2.000 | 8.00 | 12.00 |" in text


# THE KIT'S MODELS IN NGSPICE

def header(pdk, seed, switch):
    continuous = f"{pdk}/sky130A/libs.tech/combined/continuous"
    lines = [f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {continuous}/{name}.spice" for name in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
        "models_fet", "models_resistors", "models_capacitors")]
    lines += [f".include {pdk}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice",
              f".option seed={seed}"]
    return "\n".join(lines)


def run_probe(folder, pdk, switch, quiet):
    names = {device: device + (split.QUIET if device in quiet else "")
             for device in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__res_high_po_2p85")}
    deck = folder / f"probe_{switch}_{len(quiet)}.sp"
    deck.write_text("\n".join([
        "* quiet model probe", header(pdk, 3, switch), ".include quiet.spice",
        "vd d 0 0.9", "vg g 0 0.6", "vr r 0 1",
        f"xa d g 0 0 {names['sky130_fd_pr__nfet_01v8_lvt']} L=0.5 W=3 nf=1",
        "xb d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1",
        f"xr r 0 0 {names['sky130_fd_pr__res_high_po_2p85']} l=20",
        ".control", "set num_threads=1", "op",
        "let ia = @m.xa.msky130_fd_pr__nfet_01v8_lvt[id]",
        "let ib = @m.xb.msky130_fd_pr__nfet_01v8_lvt[id]",
        "let ir = -i(vr)",
        'echo "ia = $&ia"', 'echo "ib = $&ib"', 'echo "ir = $&ir"',
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(i[abr]) = (\S+)$", done.stdout, re.MULTILINE)}


def test_quiet_models_in_ngspice(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and shutil.which("ngspice"), "the kit and ngspice are needed for this test"
    devices = ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__res_high_po_2p85"]
    kit = [(Path(pdk) / name).read_text() for name in split.KIT_MODELS]
    (tmp_path / "quiet.spice").write_text(split.quiet_models(kit, devices))

    nominal = run_probe(tmp_path, pdk, 0, [])
    loud = run_probe(tmp_path, pdk, 1, [])
    quiet = run_probe(tmp_path, pdk, 1, devices)
    assert set(nominal) == {"ia", "ib", "ir"}

    # a draw moves a loud device, and the same draw is kept beside a quiet one
    for name in ("ia", "ib", "ir"):
        assert abs(loud[name] / nominal[name] - 1) > 1e-4
    assert quiet["ib"] == loud["ib"]
    assert quiet["ia"] == pytest.approx(nominal["ia"], rel=1e-9)
    assert quiet["ir"] == pytest.approx(nominal["ir"], rel=1e-9)


# SPREAD OF A PLAIN RUN

def write_case(folder, name, pm, gm):
    folder = folder / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"vout_v = 1.2\ngm_db = {gm}\n")
    (folder / "post.log").write_text(f"ugf_mhz = 5\npm_deg = {pm}\n")


@pytest.mark.parametrize("order", [[40.0, 50.0, 60.0], [60.0, 50.0, 40.0]])
def test_case_spreads_known_answer_in_both_orders(tmp_path, order):
    write_case(tmp_path, "tt_iload_2m", 52.0, 15.0)
    for number, pm in enumerate(order, 1):
        write_case(tmp_path, f"tt_iload_2m_sample_{number}", pm, 20.0 - pm / 10)
    write_case(tmp_path, "tt_iload_0", 70.0, 25.0)
    write_case(tmp_path, "tt_iload_0_sample_1", 69.0, 24.0)
    write_case(tmp_path, "tt_iload_0_sample_2", 71.0, 26.0)
    spreads = split.case_spreads(tmp_path, ["pm_deg", "gm_db"])
    assert list(spreads) == ["tt_iload_0", "tt_iload_2m"]
    nominal, item, count = spreads["tt_iload_2m"]["pm_deg"]
    assert (nominal, count, item.mean, item.low, item.high) == (52.0, 3, 50.0, 40.0, 60.0)
    assert item.sigma == pytest.approx(10.0)
    assert spreads["tt_iload_2m"]["gm_db"][1].low == pytest.approx(14.0)
    text = split.spread_table(spreads)
    assert "| tt_iload_2m | pm_deg | 3 | 52.00 | 50.00 | 10.00 | 40.00 | 20.00 |" in text
    assert "| tt_iload_0 | gm_db | 2 | 25.00 | 25.00 | 1.41 | 24.00 | 20.76 |" in text


def test_case_spreads_missing_figure_fails(tmp_path):
    write_case(tmp_path, "tt", 52.0, 15.0)
    write_case(tmp_path, "tt_sample_1", 50.0, 15.0)
    write_case(tmp_path, "tt_sample_2", 51.0, 15.0)
    (tmp_path / "tt_sample_2/run.log").write_text("operating point not regulating\n")
    with pytest.raises(SplitError, match="no gm_db"):
        split.case_spreads(tmp_path, ["pm_deg", "gm_db"])


def test_case_spreads_garbled_figure_fails(tmp_path):
    write_case(tmp_path, "tt", 52.0, 15.0)
    write_case(tmp_path, "tt_sample_1", 50.0, 15.0)
    write_case(tmp_path, "tt_sample_2", "4x.0", 15.0)
    with pytest.raises(SplitError, match="pm_deg"):
        split.case_spreads(tmp_path, ["pm_deg"])


def test_case_spreads_without_a_nominal_run(tmp_path):
    write_case(tmp_path, "tt_sample_1", 50.0, 15.0)
    write_case(tmp_path, "tt_sample_2", 52.0, 15.0)
    spreads = split.case_spreads(tmp_path, ["pm_deg"])
    assert spreads["tt"]["pm_deg"][0] is None
    assert "| tt | pm_deg | 2 | not run | 51.00 |" in split.spread_table(spreads)


def test_case_spreads_empty_nominal_or_no_samples_fails(tmp_path):
    write_case(tmp_path, "tt_sample_1", 50.0, 15.0)
    write_case(tmp_path, "tt_sample_2", 51.0, 15.0)
    (tmp_path / "tt").mkdir()
    with pytest.raises(SplitError, match="no log"):
        split.case_spreads(tmp_path, ["pm_deg"])
    write_case(tmp_path / "other", "tt", 50.0, 15.0)
    with pytest.raises(SplitError, match="no mismatch samples"):
        split.case_spreads(tmp_path / "other", ["pm_deg"])
    with pytest.raises(SplitError, match="missing"):
        split.case_spreads(tmp_path / "absent", ["pm_deg"])
