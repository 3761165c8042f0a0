import json

import numpy as np
import pytest

from nukta_rail import record
from nukta_rail.record import RecordError


# DECIMATION

def triangle():
    x = np.linspace(0.0, 2.0, 201)
    return x, 1.0 - np.abs(x - 1.0)


def test_decimation_keeps_a_peak_higher_than_the_tolerance():
    x, y = triangle()
    assert list(record.decimate(x, [y], [0.6])) == [0, 100, 200]


def test_decimation_drops_a_peak_lower_than_the_tolerance():
    x, y = triangle()
    assert list(record.decimate(x, [y], [1.5])) == [0, 200]


def test_decimation_of_a_line_keeps_its_ends():
    x = np.linspace(-3.0, 5.0, 50)
    assert list(record.decimate(x, [2 * x - 1], [1e-9])) == [0, 49]


def test_decimation_stays_within_tolerance():
    x = np.linspace(0.0, 1.0, 1001)
    y = np.sin(7 * x)
    keep = record.decimate(x, [y], [0.01])
    rebuilt = np.interp(x, x[keep], y[keep])
    assert np.max(np.abs(rebuilt - y)) <= 0.01
    assert 5 < keep.size < 60


def test_decimation_judges_each_column_by_its_own_tolerance():
    x, y = triangle()
    flat = np.zeros_like(x)
    assert list(record.decimate(x, [flat, y], [1e-9, 0.6])) == [0, 100, 200]
    assert list(record.decimate(x, [y, flat], [1.5, 1.0])) == [0, 200]


@pytest.mark.parametrize("x, y", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_garbled_decimation_input_fails(x, y):
    with pytest.raises(RecordError):
        record.decimate(x, [y], [0.1])


def test_decimation_needs_a_positive_tolerance():
    x, y = triangle()
    with pytest.raises(RecordError):
        record.decimate(x, [y], [0.0])


# PLACES

def test_expected_places_cover_corners_conditions_and_samples():
    row = {"at": {"ramp": ["1u", "1m"], "iload": "2m"}, "samples": 2, "corners": ["tt", "fast_hot"]}
    assert record.expected_places(row, ["tt", "slow_cold", "fast_hot"]) == [
        "tt iload=2m ramp=1u sample 1", "tt iload=2m ramp=1u sample 2",
        "tt iload=2m ramp=1m sample 1", "tt iload=2m ramp=1m sample 2",
        "fast_hot iload=2m ramp=1u sample 1", "fast_hot iload=2m ramp=1u sample 2",
        "fast_hot iload=2m ramp=1m sample 1", "fast_hot iload=2m ramp=1m sample 2"]


def test_expected_places_without_conditions():
    assert record.expected_places({"at": {"temp": [-40, 125], "vdd": 1.5}}, ["tt", "slow_cold"]) == [
        "tt temp=-40 vdd=1.5", "tt temp=125 vdd=1.5",
        "slow_cold temp=-40 vdd=1.5", "slow_cold temp=125 vdd=1.5"]


def test_split_place():
    corners = ["tt", "slow_cold"]
    assert record.split_place("slow_cold ramp=1u sample 8", corners) == ("slow_cold", "ramp=1u", "8")
    assert record.split_place("tt", corners) == ("tt", "", "")
    with pytest.raises(RecordError):
        record.split_place("ff_cold ramp=1u", corners)
    with pytest.raises(RecordError):
        record.split_place("tt ramp 1u", corners)


# A RUN ON DISK

CONFIG = """\
include = "signoff/small.limits.toml"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = ["0", "2m"]}
"""

LIMITS = """\
[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[spec]]
name = "error"
figure = "trim.err_pct"
max = 2
unit = "%"
samples = 2
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.max_dev_mv"
max = 3
unit = "mV"

[[spec]]
name = "box"
figure = "trim.tc_ppm"
stretch = true
unit = "ppm/C"
corners = ["tt"]
"""

VALUES = [
    ("margin", "tt iload=0", "52.5", "deg"),
    ("margin", "tt iload=2m", "113", "deg"),
    ("margin", "slow_cold iload=0", "58.1", "deg"),
    ("margin", "slow_cold iload=2m", "117", "deg"),
    ("error", "tt sample 1", "0.9", "%"),
    ("error", "tt sample 2", "1.4", "%"),
    ("box", "tt", "84.5", "ppm/C"),
]


def make_run(tmp_path, values=VALUES, items=None, figures=None):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "small.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "small.limits.toml").write_text(LIMITS)
    run = tmp_path / "build" / "signoff" / "small"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join([*v, "schematic"]) for v in values]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if items is None:
        items = [{"name": "margin", "status": "pass", "text": "52.5 deg"},
                 {"name": "error", "status": "pass", "text": "1.4 %"},
                 {"name": "model_agreement", "status": "fail", "text": "no model bench",
                  "pending": "not built"}]
    if figures is None:
        figures = {"spec.margin": 52.5, "spec.error": 1.4, "spec.box": 84.5}
    report = {"name": "small", "verdict": "OPEN", "figures": figures,
              "checks": {"spec": {"status": "open", "items": items}}}
    (run / "report.json").write_text(json.dumps(report))
    return run, tmp_path / "signoff" / "small.toml"


def test_rows_and_values_of_a_run(tmp_path, monkeypatch):
    run_folder, config = make_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    run = record.Run(run_folder, config.relative_to(tmp_path))
    summary, lines = record.record_rows(run, config.relative_to(tmp_path))
    status = {row[1]: (row[8], row[9], row[10]) for row in summary}
    assert status == {"margin": ("pass", "no", "52.5"), "error": ("pass", "no", "1.4"),
                      "model_agreement": ("not run", "yes", ""), "box": ("stretch", "no", "84.5")}
    assert ["small", "error", "tt", "", "2", "1.4", "%"] in lines
    assert ["small", "margin", "slow_cold", "iload=2m", "", "117", "deg"] in lines
    assert len(lines) == 7


def test_a_missing_corner_fails(tmp_path, monkeypatch):
    run_folder, config = make_run(tmp_path, values=VALUES[:3] + VALUES[4:])
    monkeypatch.chdir(tmp_path)
    run = record.Run(run_folder, config.relative_to(tmp_path))
    with pytest.raises(RecordError, match="slow_cold iload=2m"):
        record.record_rows(run, config.relative_to(tmp_path))


def test_a_missing_sample_fails(tmp_path, monkeypatch):
    run_folder, config = make_run(tmp_path, values=VALUES[:5] + VALUES[6:])
    monkeypatch.chdir(tmp_path)
    run = record.Run(run_folder, config.relative_to(tmp_path))
    with pytest.raises(RecordError, match="sample 2"):
        record.record_rows(run, config.relative_to(tmp_path))


def test_a_row_missing_from_the_report_fails(tmp_path, monkeypatch):
    items = [{"name": "margin", "status": "pass", "text": ""}, {"name": "error", "status": "pass", "text": ""}]
    run_folder, config = make_run(tmp_path, items=items)
    monkeypatch.chdir(tmp_path)
    run = record.Run(run_folder, config.relative_to(tmp_path))
    with pytest.raises(RecordError, match="model_agreement"):
        record.record_rows(run, config.relative_to(tmp_path))


def test_a_garbled_value_fails(tmp_path, monkeypatch):
    run_folder, config = make_run(tmp_path, values=[("margin", "tt iload=0", "fifty", "deg"), *VALUES[1:]])
    monkeypatch.chdir(tmp_path)
    run = record.Run(run_folder, config.relative_to(tmp_path))
    with pytest.raises(RecordError, match="not a number"):
        record.record_rows(run, config.relative_to(tmp_path))


def test_a_run_of_another_configuration_fails(tmp_path, monkeypatch):
    run_folder, _ = make_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RecordError, match="not of"):
        record.Run(run_folder, "signoff/other.toml")


def test_a_missing_report_fails(tmp_path):
    assert record.main(["--run", str(tmp_path / "none"), "--core-run", str(tmp_path / "none"),
                        "--out", str(tmp_path / "data")]) == 1
    assert not (tmp_path / "data" / "rows.csv").exists()


# CURVES

def write_sweep(path, temperatures, volts):
    path.write_text("".join(f" {t:.10e}  {v:.10e}\n" for t, v in zip(temperatures, volts)))


def test_signed_worst_keeps_the_sign(tmp_path):
    temperatures = np.arange(-40, 126, 5.0)
    for supply, dip in (("1.50", 0.006), ("1.80", 0.003), ("1.98", 0.0)):
        volts = 1.2 + 0.004 * np.sin(temperatures / 40.0)
        volts[3] = 1.2 - dip
        write_sweep(tmp_path / f"trimmed_{supply}.txt", temperatures, volts)
    assert record.signed_worst(tmp_path) == pytest.approx(-0.5, abs=1e-9)


def test_a_missing_sweep_fails(tmp_path):
    temperatures = np.arange(-40, 126, 5.0)
    write_sweep(tmp_path / "trimmed_1.50.txt", temperatures, np.full(temperatures.shape, 1.2))
    with pytest.raises(Exception, match="missing"):
        record.signed_worst(tmp_path)


def test_cells_netlist_must_agree_across_folders(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    (first / "cells.spice").write_text("* The cells\n* ref_core, extracted by Magic\n* divider\n")
    (second / "cells.spice").write_text("* The cells\n* ref_core\n* divider\n")
    assert record.netlists([first]) == (("ref_core (extracted by Magic)",), ("divider",))
    with pytest.raises(RecordError, match="different netlists"):
        record.netlists([first, second])


# MODEL

class Spec:
    def __init__(self, folder):
        self.spec = folder


def test_model_figures_of_each_corner(tmp_path):
    for corner in ("tt", "slow_cold"):
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text(
            "trimmed at dtrim 14\nmax_dev_mv = 1.25\nmodel_err_pct = 0.8\nmodel_tc_ppm = 61\n")
    folders, rows = record.model_figures(Spec(tmp_path), 1.25)
    assert [f.name for f in folders] == ["slow_cold", "tt"]
    assert ["tt", "max_dev_mv", "1.25"] in rows
    assert ["slow_cold", "model_tc_ppm", "61"] in rows


def test_model_figures_missing_one_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "command.log").write_text("max_dev_mv = 1.25\nmodel_tc_ppm = 61\n")
    with pytest.raises(RecordError, match="model_err_pct"):
        record.model_figures(Spec(tmp_path), 1.25)


def test_model_not_run_gives_nothing_but_a_stray_folder_fails(tmp_path):
    assert record.model_figures(Spec(tmp_path), None) == ([], [])
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(RecordError):
        record.model_figures(Spec(tmp_path), None)
    with pytest.raises(RecordError):
        record.model_figures(Spec(tmp_path / "empty"), 1.0)
