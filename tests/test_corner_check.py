import pytest

from nukta_rail import corner_check
from nukta_rail.corner_check import CheckError

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
[[corner]]
name = "fast_hot"
[[spec]]
name = "output_error_trimmed"
max = 2
[[spec]]
name = "ptat_startup"
max = 30
"""


def make_runs(root, trim_errors, settles):
    for corner, value in trim_errors.items():
        folder = root / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"dtrim = 12\nerr_pct = {value}\n")
    (root / "trim" / "slow_cold_sample_1").mkdir()
    for run, value in settles.items():
        folder = root / "ptat_start" / run
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"running_ua = 4.5\nsettle_us = {value}\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text("")
    return tmp_path


SETTLES = {"slow_cold_ramp_1u": 11.0, "slow_cold_ramp_1m": 0.0,
           "fast_hot_ramp_1u": 9.0, "fast_hot_ramp_1m": 0.0}


def test_all_met(project, capsys):
    make_runs(project / "spec", {"slow_cold": 1.5, "fast_hot": 1.9}, SETTLES)
    assert corner_check.check(project / "spec", project / "limits.toml", project / "pending")
    out = capsys.readouterr().out
    assert out.count("met    ") == 6


@pytest.mark.parametrize("errors", [{"slow_cold": 2.5, "fast_hot": 1.0},
                                    {"slow_cold": 1.0, "fast_hot": 2.5}])
def test_a_miss_at_either_corner_fails(project, errors):
    make_runs(project / "spec", errors, SETTLES)
    assert not corner_check.check(project / "spec", project / "limits.toml", project / "pending")


def test_a_listed_miss_is_printed_and_passes(project, capsys):
    make_runs(project / "spec", {"slow_cold": 2.5, "fast_hot": 1.0}, SETTLES)
    (project / "pending").write_text("corners:output_error_trimmed  2.5 % at slow_cold\n")
    assert corner_check.check(project / "spec", project / "limits.toml", project / "pending")
    assert "unmet  output_error_trimmed 2.5" in capsys.readouterr().out


def test_a_missing_corner_run_cannot_pass(project):
    make_runs(project / "spec", {"slow_cold": 1.0}, SETTLES)
    with pytest.raises(CheckError):
        corner_check.check(project / "spec", project / "limits.toml", project / "pending")


def test_a_garbled_log_cannot_pass(project):
    make_runs(project / "spec", {"slow_cold": 1.0, "fast_hot": 1.0}, SETTLES)
    (project / "spec" / "trim" / "fast_hot" / "command.log").write_text("err_pct = \n")
    with pytest.raises(CheckError):
        corner_check.check(project / "spec", project / "limits.toml", project / "pending")
