import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from nukta_rail import record
from nukta_rail.measure import MeasurementError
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
    with pytest.raises(RecordError, match="ref_core is schematic"):
        record.netlists([first, second])


def test_a_bench_with_fewer_cells_is_no_conflict(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    (first / "cells.spice").write_text("* The cells\n* ref_core, extracted by Magic\n* divider\n")
    (second / "cells.spice").write_text("* The cells\n* ptat_dac\n* divider\n")
    assert record.netlists([first, second]) == (("ref_core (extracted by Magic)",), ("divider", "ptat_dac"))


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


# A WHOLE RUN

ROOT = Path(__file__).parent.parent
CELLS = "* The cells\n* ref_core, extracted by Magic\n.subckt ref_core a b\n.ends\n* divider\n"


def write_columns(path, scale, *signals):
    data = np.column_stack([column for signal in signals for column in (scale, signal)])
    np.savetxt(path, data, fmt="%.10e")


def bench_folder(run, bench, name):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    return folder


def fake_run(tmp_path, config, name):
    corners, rows = record.load_config(config)
    run = tmp_path / "build" / "signoff" / name
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    figures = {}
    items = []
    for row in rows:
        if row["name"] == "model_agreement":
            items.append({"name": row["name"], "status": "fail", "text": "no model bench", "pending": "x"})
            continue
        lines += [f"{row['name']},\"{place}\",1.5,{row.get('unit', '')},schematic"
                  for place in record.expected_places(row, corners)]
        figures[f"spec.{row['name']}"] = 1.5
        if not row.get("stretch"):
            items.append({"name": row["name"], "status": "pass", "text": "1.5"})
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    checks = {"spec": {"status": "pass", "items": items}}
    checks.update({check: {"status": "pass", "items": [{"name": "ref_core", "text": "fine"}]}
                   for check in ("drc", "lvs", "pex", "faults")})
    figures.update({"ref_core.area_um2": 48557.3, "ref_core.wiring_fF": 2341.0})
    (run / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN", "figures": figures,
                                                 "checks": checks}))
    return run, corners


def test_record_of_a_whole_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run, corners = fake_run(tmp_path, record.CONFIG, "nukta_rail")
    core, _ = fake_run(tmp_path, record.CORE_CONFIG, "ref_core")
    bench_folder(core, "idac", "tt")
    temperatures = np.arange(-40, 126, 5.0)
    frequency = np.logspace(1, 7, 121)
    time = np.linspace(0, 120e-6, 2001)
    for corner in corners:
        for sample in [""] + [f"_sample_{n}" for n in range(1, 31)]:
            folder = bench_folder(run, "trim", corner + sample)
            for supply in record.SUPPLIES:
                write_columns(folder / f"untrimmed_{supply}.txt", temperatures, 1.2 + 0.0001 * temperatures)
                write_columns(folder / f"trimmed_{supply}.txt", temperatures, 1.2 - 0.00005 * temperatures)
            (folder / "command.log").write_text("dtrim = 14\nptrim = 20\nerr_untrimmed_pct = 1.0417\n"
                                                "err_pct = 0.5208\ntc_ppm = 41.67\n")
        for load in record.LOADS:
            folder = bench_folder(run, "stability", f"{corner}_iload_{load}")
            # with v1 = 1, i1 = 0 and v2 = 0, Tian's T follows from i2 = 1 / (1 + T)
            loop = 1000 / (1 + 1j * frequency / 1e3)
            zeros = np.zeros_like(frequency)
            voltage = np.column_stack([frequency, zeros + 1, zeros, frequency, zeros, zeros])
            current = np.column_stack([frequency, zeros, zeros, frequency,
                                       np.real(1 / (1 + loop)), np.imag(1 / (1 + loop))])
            np.savetxt(folder / "voltage_run.txt", voltage, fmt="%.10e")
            np.savetxt(folder / "current_run.txt", current, fmt="%.10e")
        folder = bench_folder(run, "psrr", f"{corner}_vdd_1.5")
        write_columns(folder / "psrr_curve.txt", frequency, 60 - 10 * np.log10(frequency))
        folder = bench_folder(run, "noise", corner)
        write_columns(folder / "noise_density.txt", frequency, 1e-6 / np.sqrt(frequency))
        for ramp in record.RAMPS:
            folder = bench_folder(run, "startup", f"{corner}_ramp_{ramp}")
            vout = np.minimum(1.2, time * 1e5)
            for name in ("startup_noload.txt", "startup_load.txt"):
                write_columns(folder / name, time, vout, np.full_like(time, 1e-6), np.full_like(time, 1.8))
        folder = bench_folder(run, "load_step", corner)
        write_columns(folder / "load_step.txt", time, np.full_like(time, 1.2), np.full_like(time, 1e-4))
        line_time = np.linspace(0, 280e-6, 2801)
        supply = np.interp(line_time, [0, 180e-6, 280e-6], [1.98, 1.98, 1.5])
        for name, slope in ((corner, 3e-3), (f"{corner}_lcen_1", -0.5e-3)):
            folder = bench_folder(run, "line", name)
            write_columns(folder / "line_curve.txt", line_time, supply, 1.2 + slope * (supply - 1.8))

    out = tmp_path / "data"
    record.record(run, core, out, {}, "test")
    psrr = [line for line in (out / "psrr.csv").read_text().splitlines() if not line.startswith("#")]
    assert psrr[1:] == ["tt,10,50.000", "tt,1e+07,-10.000", "slow_cold,10,50.000",
                        "slow_cold,1e+07,-10.000", "fast_hot,10,50.000", "fast_hot,1e+07,-10.000"]
    parts = (out / "trim_parts.csv").read_text()
    assert "tt,,14,20,-0.5208,1.0417,41.67" in parts
    assert "# extracted: ref_core (extracted by Magic)" in parts
    assert "# run: signoff run signoff/nukta_rail.toml" in parts
    loop = [line.split(",") for line in (out / "loop_gain.csv").read_text().splitlines()
            if line.startswith("fast_hot,2m,")]
    assert float(loop[0][3]) == pytest.approx(60.0, abs=0.01)
    assert float(loop[-1][3]) == pytest.approx(-20.0, abs=0.01)
    assert float(loop[-1][4]) == pytest.approx(-90.0, abs=0.1)
    values = (out / "values.csv").read_text()
    assert "nukta_rail,output_error_trimmed,fast_hot,,30,1.5,%" in values
    line = [l.split(",") for l in (out / "line.csv").read_text().splitlines() if l.startswith("slow_cold,")]
    low = [(float(v), float(o)) for _, mode, v, o in line if mode == "0"]
    high = [(float(v), float(o)) for _, mode, v, o in line if mode == "1"]
    # straight lines decimate to their two ends, the ramp's first kept point and 1.5 V
    assert low[-1] == pytest.approx((1.5, 1.2 - 0.3 * 3e-3), abs=1e-6)
    assert high[-1] == pytest.approx((1.5, 1.2 + 0.3 * 0.5e-3), abs=1e-6)
    assert len(low) == 2 and low[0][0] > 1.9

    (run / "spec" / "line" / "tt_lcen_1" / "line_curve.txt").write_text(
        " 0 1.98 0 1.2\n 1e-6 1.98 1e-6 1.2\n")
    with pytest.raises(record.RecordError, match="ramp"):
        record.record(run, core, tmp_path / "short", {}, "test")

    (run / "spec" / "noise" / "slow_cold" / "noise_density.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        record.record(run, core, tmp_path / "again", {}, "test")


def test_inputs_state(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n")
    same = hashlib.sha256(b"title\n").hexdigest()
    other = hashlib.sha256(b"title 2\n").hexdigest()
    assert record.inputs_state(tmp_path, {"deck.sp": same}) == "all 1 as in the run"
    assert record.inputs_state(tmp_path, {"deck.sp": other, "gone.sp": same}) == \
        "2 of 2 changed since the run (deck.sp, gone.sp)"


def test_statistic_places_are_expected_and_split():
    row = {"at": {"iload": ["0", "2m"]}, "samples": 8, "statistic": "3sigma", "corners": ["tt"]}
    assert record.expected_places(row, ["tt", "slow_cold"]) == [
        "tt iload=0, 3sigma of 8 samples", "tt iload=2m, 3sigma of 8 samples"]
    assert record.split_place("tt iload=2m, 3sigma of 8 samples", ["tt"]) == ("tt", "iload=2m", "3sigma")
    with pytest.raises(RecordError):
        record.split_place("tt iload=2m, 3sigma of samples", ["tt"])


def test_statistic_band_keeps_two_ends_and_no_third(tmp_path):
    class Run:
        spec = tmp_path
    place = '"tt iload=2m, 3sigma of 8 samples"'
    for first, second in (("63.5", "72.0"), ("72.0", "63.5")):
        (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             f"pm,{place},{first},deg,schematic\n"
                                             f"pm,{place},{second},deg,schematic\n")
        values = record.read_values(Run, ["tt"])
        assert min(values["pm"]["tt iload=2m, 3sigma of 8 samples"][0]) == 63.5
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         + f"pm,{place},1,deg,schematic\n" * 3)
    with pytest.raises(RecordError):
        record.read_values(Run, ["tt"])
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "pm,tt iload=2m,1,deg,schematic\npm,tt iload=2m,2,deg,schematic\n")
    with pytest.raises(RecordError):
        record.read_values(Run, ["tt"])
