import pytest

from nukta_rail import dip_grid


def write_run(parent, corner, depth, length, rload, post):
    folder = parent / f"{corner}_depth_{depth}_length_{length}_rload_{rload}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(
        f"* run at tt, 1.8 V, 27 C\n.param depth=1.0\n.param length=30u\n.param rload=1g\n"
        f".tran 50n 1m\n.param depth={depth}\n.param length={length}\n.param rload={rload}\n.end\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def figures(peak, settle):
    return f"vout_before_err_v = 0.001\npeak_v = {peak}\nsettle_us = {settle}\n"


def test_run_reads_the_last_parameters(tmp_path):
    a = write_run(tmp_path, "slow_cold", "1.3", "1m", "240.0", figures(1.31, 40.0))
    corner, depth, length, load, found, error = dip_grid.read_run(a)
    assert (corner, depth, length, load, error) == ("slow_cold", 1.3, "1m", "240", None)
    assert found["peak_v"] == 1.31
    assert dip_grid.misses(found) == ["peak", "settling"]


def test_misses_in_both_orders():
    assert dip_grid.misses({"peak_v": 1.27, "settle_us": 1.0}) == ["peak"]
    assert dip_grid.misses({"peak_v": 1.2, "settle_us": 31.0}) == ["settling"]
    assert dip_grid.misses({"peak_v": 1.259, "settle_us": 29.9}) == []


def test_loads_are_told_apart(tmp_path):
    a = write_run(tmp_path, "tt", "0", "1u", "1g", figures(1.2, 1.0))
    b = write_run(tmp_path, "tt", "0", "1u", "1e9", figures(1.2, 1.0))
    c = write_run(tmp_path, "tt", "0", "1u", "2.4k", figures(1.2, 1.0))
    assert dip_grid.read_run(a)[3] == "1g"
    assert dip_grid.read_run(b)[3] == "1g"
    with pytest.raises(dip_grid.GridError):
        dip_grid.read_run(c)


def test_failed_post_is_recorded_as_an_error(tmp_path):
    a = write_run(tmp_path, "tt", "0.5", "1u", "1g", "dip.txt: missing\n")
    b = write_run(tmp_path, "tt", "0.5", "10u", "1g", None)
    assert dip_grid.read_run(a)[5] == "dip.txt: missing"
    assert dip_grid.read_run(b)[5] == "no post-processing output"


def test_garbled_deck_fails(tmp_path):
    folder = tmp_path / "tt_depth_1.0"
    folder.mkdir()
    (folder / "run.sp").write_text("title\n.param depth=1.0\n")
    with pytest.raises(dip_grid.GridError):
        dip_grid.read_run(folder)


def test_missing_runs_fail(tmp_path):
    write_run(tmp_path / "spec" / "dip" / "a", "tt", "0.5", "1u", "1g", figures(1.2, 1.0))
    with pytest.raises(dip_grid.GridError):
        dip_grid.collect(tmp_path)
