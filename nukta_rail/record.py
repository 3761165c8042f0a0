"""Copies the figures and curves of a sign-off run into doc/data/ for the datasheet."""

import argparse
import csv
import hashlib
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from nukta_rail import measure
from nukta_rail.measure import MeasurementError

CONFIG = Path("signoff/nukta_rail.toml")
CORE_CONFIG = Path("signoff/ref_core.toml")
OUT = Path("doc/data")

NOMINAL = 1.2
SUPPLIES = ("1.50", "1.80", "1.98")
LOADS = ("0", "2m")
RAMPS = ("1u", "1m")
MODEL_FIGURES = ("max_dev_mv", "model_err_pct", "model_tc_ppm")

EXTRACTED = re.compile(r"^\*\s+(\S+), extracted by (\S+)", re.MULTILINE)
CELL_HEADER = re.compile(r"^\*\s+(\w+)\s*$", re.MULTILINE)
# files that no simulation reads, so changes to them leave a run's commit clean
NOT_SIMULATED = ("doc", "tests", "README.md", "Makefile", "nukta_rail/record.py",
                 "nukta_rail/datasheet.py", "nukta_rail/datasheet.md.in")

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    """Corners and [[spec]] rows of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    corners = []
    rows = []
    pending = [path]
    while pending:
        current = pending.pop(0)
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{current}: {error}")
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += data.get("spec", [])
        if "include" in data:
            pending.append(Path(data["include"]))
    if not corners or not rows:
        raise RecordError(f"{path}: no corners or no [[spec]] rows")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: a row name is repeated")
    return corners, rows


def expected_places(row, corners):
    """Every 'where' label that the sign-off writes for a row, as in spec/values.csv."""
    at = row.get("at", {})
    combinations = [[]]
    for key in sorted(at):
        values = at[key] if isinstance(at[key], list) else [at[key]]
        combinations = [done + [f"{key}={v}"] for done in combinations for v in values]
    samples = row.get("samples", 0)
    statistic = row.get("statistic")
    places = []
    for corner in row.get("corners", corners):
        for combination in combinations:
            base = " ".join([corner, *combination])
            if samples and statistic:
                places.append(f"{base}, {statistic} of {samples} samples")
            elif samples:
                places += [f"{base} sample {n}" for n in range(1, samples + 1)]
            else:
                places.append(base)
    return places


# a row judged on a statistic of its samples, such as 'tt iload=2m, 3sigma of 8 samples'
STATISTIC = re.compile(r"(.+), (3sigma|sigma|mean|sigma/mean) of \d+ samples")


def split_place(place, corners):
    """'slow_cold ramp=1u sample 8' to (corner, conditions, sample)."""
    statistic = STATISTIC.fullmatch(place)
    if statistic:
        place = statistic.group(1)
    words = place.split()
    if not words or words[0] not in corners:
        raise RecordError(f"place {place!r} names no corner of the run")
    sample = ""
    if len(words) >= 3 and words[-2] == "sample":
        sample = words[-1]
        words = words[:-2]
    if not all("=" in word for word in words[1:]):
        raise RecordError(f"place {place!r} is not understood")
    if statistic:
        sample = statistic.group(2)
    return words[0], " ".join(words[1:]), sample


# RUNS

def git_commit(root):
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no",
                                "--", ".", *(f":!{path}" for path in NOT_SIMULATED)],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def inputs_state(root, inputs):
    """Whether the files that the run hashed are still the same in its project."""
    if not inputs:
        return "not listed by the run"
    changed = []
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        return f"{len(changed)} of {len(inputs)} changed since the run ({', '.join(changed[:3])})"
    return f"all {len(inputs)} as in the run"


def stamp(path):
    moment = datetime.fromtimestamp(Path(path).stat().st_mtime, tz=timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def netlists(folders):
    """Cells extracted and cells simulated as schematics over the run folders.

    A bench may list fewer cells than another, but a cell extracted in one folder
    and simulated as its schematic in another fails.
    """
    state = {}
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path}: missing")
        text = path.read_text()
        found = {cell: f"extracted by {tool}" for cell, tool in EXTRACTED.findall(text)}
        found.update({cell: "schematic" for cell in CELL_HEADER.findall(text)})
        for cell, how in found.items():
            if state.setdefault(cell, (how, path))[0] != how:
                raise RecordError(f"{cell} is {how} in {path} but {state[cell][0]} in {state[cell][1]}")
    if not state:
        raise RecordError("no run folder names its cells")
    extracted = tuple(f"{cell} ({how})" for cell, (how, _) in sorted(state.items()) if how != "schematic")
    schematic = tuple(cell for cell, (how, _) in sorted(state.items()) if how == "schematic")
    return extracted, schematic


class Run:
    """One signoff run (report.json) or one `signoff sim` of a bench."""

    def __init__(self, folder, config, bench=None):
        self.folder = Path(folder)
        self.config = Path(config)
        self.bench = bench
        self.spec = self.folder / "spec"
        self.root = self.folder.resolve().parents[2]
        if bench is None:
            self.report_path = self.folder / "report.json"
            if not self.report_path.is_file():
                raise RecordError(f"{self.report_path}: missing, run `signoff run {self.config}` first")
            try:
                self.report = json.loads(self.report_path.read_text())
            except json.JSONDecodeError as error:
                raise RecordError(f"{self.report_path}: {error}")
            if self.report.get("name") != self.config.stem:
                raise RecordError(f"{self.report_path} is a run of {self.report.get('name')!r}, "
                                  f"not of {self.config}")
            self.date = stamp(self.report_path)
            release = " --release" if self.report.get("release") else ""
            self.command = f"signoff run{release} {self.config}"
        else:
            values = self.spec / "values.csv"
            if not values.is_file():
                raise RecordError(f"{values}: missing")
            self.report = None
            self.date = stamp(values)
            self.command = f"signoff sim {self.config} {bench}"
        self.commit = git_commit(self.root)
        self.inputs = inputs_state(self.root, self.report.get("inputs")) if self.report else None

    def folder_of(self, bench, name):
        folder = self.spec / bench / name
        if not folder.is_dir():
            raise RecordError(f"{folder}: missing run folder")
        return folder

    def header(self, folders, note=None, corners=None):
        extracted, schematic = netlists(folders)
        command = self.command + (f" --corner {','.join(corners)}" if corners and self.bench else "")
        lines = [f"run: {command}",
                 f"date: {self.date}",
                 f"commit: {self.commit}" + (" at recording" if self.bench else ""),
                 f"extracted: {', '.join(extracted) if extracted else 'none'}",
                 f"schematic: {', '.join(schematic) if schematic else 'none'}"]
        if self.report is not None:
            lines.append(f"inputs: {self.inputs}")
            lines.append(f"verdict: {self.report.get('verdict', 'unknown')}")
        if note:
            lines.append(f"note: {note}")
        return lines


# WRITING

def number(value):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise RecordError(f"not a finite number: {value!r}")
    return f"{float(value):.6g}"


def write_csv(path, header, columns, rows, made_by):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {made_by}, do not edit\n")
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([number(v) if isinstance(v, (float, np.floating)) else v for v in row])


# DECIMATION

def decimate(x, columns, tolerances):
    """Indices of the points to keep so that straight lines between them stay within
    each column's tolerance of every dropped point (Ramer-Douglas-Peucker, vertical distance)."""
    x = np.asarray(x, dtype=float)
    columns = [np.asarray(c, dtype=float) for c in columns]
    if x.ndim != 1 or x.size < 2 or any(c.shape != x.shape for c in columns):
        raise RecordError("decimation needs equal 1-D columns of at least two points")
    if len(columns) != len(tolerances) or not all(t > 0 for t in tolerances):
        raise RecordError("each column needs a positive tolerance")
    if not (np.all(np.isfinite(x)) and all(np.all(np.isfinite(c)) for c in columns)):
        raise RecordError("decimation input holds a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise RecordError("decimation needs an increasing scale")
    keep = np.zeros(x.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, x.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        fraction = (x[first + 1:last] - x[first]) / (x[last] - x[first])
        deviation = np.zeros(last - first - 1)
        for column, tolerance in zip(columns, tolerances):
            line = column[first] + fraction * (column[last] - column[first])
            deviation = np.maximum(deviation, np.abs(column[first + 1:last] - line) / tolerance)
        worst = int(np.argmax(deviation))
        if deviation[worst] > 1:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


# FIGURES

def read_values(run, corners):
    path = run.spec / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values table")
        for number_, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{number_}: value {line['value']!r} is not a number")
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number_}: value is not finite")
            places = values.setdefault(line["row"], {})
            split_place(line["where"], corners)
            if line["where"] in places:
                # a statistic row gives the two ends of its band at one place
                if not STATISTIC.fullmatch(line["where"]) or len(places[line["where"]][0]) > 1:
                    raise RecordError(f"{path}:{number_}: {line['row']} at {line['where']} twice")
                places[line["where"]][0].append(value)
                continue
            places[line["where"]] = ([value], line["unit"])
    return values


def spec_items(run):
    try:
        items = run.report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise RecordError(f"{run.report_path}: no spec check")
    return {item["name"]: item for item in items if "name" in item}


def record_rows(run, config):
    """One line a row (limits and status) and one line a row, corner and sample (values)."""
    corners, rows = load_config(config)
    values = read_values(run, corners)
    items = spec_items(run)
    figures = run.report.get("figures", {})
    summary = []
    lines = []
    for row in rows:
        name = row["name"]
        # stretch rows gate nothing, so the report lists them under its figures only
        if name not in items and not row.get("stretch"):
            raise RecordError(f"{run.report_path}: row {name} is not in the report")
        item = items.get(name, {"status": "stretch"})
        worst = figures.get(f"spec.{name}")
        places = values.get(name, {})
        if worst is None:
            if places:
                raise RecordError(f"{name}: values without a figure in {run.report_path}")
            status = "not run"
        else:
            expected = expected_places(row, corners)
            missing = [p for p in expected if p not in places]
            if missing:
                raise RecordError(f"{name}: no value at {', '.join(missing[:3])}"
                                  f"{' and more' if len(missing) > 3 else ''}")
            extra = [p for p in places if p not in expected]
            if extra:
                raise RecordError(f"{name}: unexpected value at {extra[0]}")
            status = item.get("status", "")
            if status not in ("pass", "fail", "stretch"):
                raise RecordError(f"{name}: status {status!r} in {run.report_path}")
        units = {unit for _, unit in places.values()}
        if len(units) > 1:
            raise RecordError(f"{name}: values in several units")
        unit = row.get("unit", "")
        if units and units != {unit}:
            raise RecordError(f"{name}: values in {units.pop()}, the row is in {unit}")
        summary.append([run.config.stem, name, row["figure"], row.get("about", ""),
                        "" if "min" not in row else number(row["min"]),
                        "" if "max" not in row else number(row["max"]),
                        unit, "yes" if row.get("stretch") else "no",
                        status, "yes" if "pending" in item else "no",
                        "" if worst is None else number(worst), item.get("text", "")])
        for place in expected_places(row, corners) if places else []:
            corner, conditions, sample = split_place(place, corners)
            # the end of a statistic's band that faces the limit
            bound_side = max if "max" in row else min
            lines.append([run.config.stem, name, corner, conditions, sample,
                          number(bound_side(places[place][0])), unit])
    return summary, lines


ROW_COLUMNS = ["config", "row", "figure", "about", "min", "max", "unit", "stretch",
               "status", "pending", "worst", "text"]
VALUE_COLUMNS = ["config", "row", "corner", "conditions", "sample", "value", "unit"]


def all_folders(run):
    return [p.parent for p in run.spec.glob("*/*/cells.spice")]


# CURVES

def trim_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        folder = run.folder_of("trim", corner)
        folders.append(folder)
        for supply in SUPPLIES:
            temperature, (before,) = measure.read_columns(folder / f"untrimmed_{supply}.txt", 1)
            other, (after,) = measure.read_columns(folder / f"trimmed_{supply}.txt", 1)
            if temperature.shape != other.shape or np.any(temperature != other):
                raise RecordError(f"{folder}: the sweeps before and after trim differ in temperature")
            rows += [[corner, supply, f"{t:g}", f"{b:.6f}", f"{a:.6f}"]
                     for t, b, a in zip(temperature, before, after)]
    return folders, rows


def printed(path, names):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number")
    missing = [n for n in names if n not in found]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} not printed")
    return found


def signed_worst(folder):
    """The trimmed sweeps' point farthest from 1.2 V, as a signed error in percent."""
    worst = None
    for supply in SUPPLIES:
        _, (vout,) = measure.read_columns(folder / f"trimmed_{supply}.txt", 1)
        k = int(np.argmax(np.abs(vout - NOMINAL)))
        error = (vout[k] - NOMINAL) / NOMINAL * 100
        if worst is None or abs(error) > abs(worst):
            worst = error
    return worst


def trim_parts(run, corners, samples):
    rows = []
    folders = []
    names = ["dtrim", "ptrim", "err_pct", "err_untrimmed_pct", "tc_ppm"]
    for corner in corners:
        for sample in [""] + [str(n) for n in range(1, samples + 1)]:
            folder = run.folder_of("trim", corner + (f"_sample_{sample}" if sample else ""))
            folders.append(folder)
            figures = printed(folder / "command.log", names)
            error = signed_worst(folder)
            # the bench prints the magnitude to four decimals
            if abs(abs(error) - figures["err_pct"]) > 2e-4:
                raise RecordError(f"{folder}: trimmed sweeps give {abs(error):.4f} %, "
                                  f"the bench printed {figures['err_pct']} %")
            rows.append([corner, sample, int(figures["dtrim"]), int(figures["ptrim"]),
                         f"{error:.4f}", f"{figures['err_untrimmed_pct']:.4f}",
                         f"{figures['tc_ppm']:.2f}"])
    return folders, rows


def loop_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        for load in LOADS:
            folder = run.folder_of("stability", f"{corner}_iload_{load}")
            folders.append(folder)
            frequency, voltage_run = measure.read_complex_columns(folder / "voltage_run.txt", 2)
            other, current_run = measure.read_complex_columns(folder / "current_run.txt", 2)
            if frequency.shape != other.shape or np.any(frequency != other):
                raise RecordError(f"{folder}: the two injection runs differ in frequency")
            loop = measure.tian_loop_gain(voltage_run, current_run)
            gain = 20 * np.log10(np.abs(loop))
            phase = np.degrees(np.unwrap(np.angle(loop)))
            keep = decimate(np.log10(frequency), [gain, phase], [0.2, 1.0])
            rows += [[corner, load, f"{frequency[k]:.5g}", f"{gain[k]:.3f}", f"{phase[k]:.2f}"]
                     for k in keep]
    return folders, rows


def psrr_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        folder = run.folder_of("psrr", f"{corner}_vdd_1.5")
        folders.append(folder)
        frequency, (rejection,) = measure.read_columns(folder / "psrr_curve.txt", 1)
        keep = decimate(np.log10(frequency), [rejection], [0.1])
        rows += [[corner, f"{frequency[k]:.5g}", f"{rejection[k]:.3f}"] for k in keep]
    return folders, rows


def noise_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        folder = run.folder_of("noise", corner)
        folders.append(folder)
        frequency, (density,) = measure.read_columns(folder / "noise_density.txt", 1)
        if np.any(density <= 0):
            raise RecordError(f"{folder}: noise density is not positive")
        keep = decimate(np.log10(frequency), [np.log10(density)], [0.005])
        rows += [[corner, f"{frequency[k]:.5g}", f"{density[k] * 1e9:.4g}"] for k in keep]
    return folders, rows


def startup_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        for ramp in RAMPS:
            folder = run.folder_of("startup", f"{corner}_ramp_{ramp}")
            folders.append(folder)
            for load, name in (("0", "startup_noload.txt"), ("2m", "startup_load.txt")):
                time, (vout, _, _) = measure.read_columns(folder / name, 3)
                keep = decimate(time, [vout], [0.004])
                rows += [[corner, ramp, load, f"{time[k] * 1e6:.5g}", f"{vout[k]:.4f}"] for k in keep]
    return folders, rows


LINE_RAMP = (185e-6, 280e-6)   # s, the line testbench's last ramp, 1.98 V down to 1.5 V


def line_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        for mode, name in ((0, corner), (1, f"{corner}_lcen_1")):
            folder = run.folder_of("line", name)
            folders.append(folder)
            time, (supply, vout) = measure.read_columns(folder / "line_curve.txt", 2)
            window = (time >= LINE_RAMP[0]) & (time <= LINE_RAMP[1])
            if np.count_nonzero(window) < 2 or supply[window].max() - supply[window].min() < 0.4:
                raise RecordError(f"{folder}: line_curve.txt does not hold the ramp from 1.98 to 1.5 V")
            time, supply, vout = time[window], supply[window], vout[window]
            keep = decimate(time, [supply, vout], [5e-3, 0.05e-3])
            rows += [[corner, mode, f"{supply[k]:.4f}", f"{vout[k]:.6f}"] for k in keep]
    return folders, rows


def load_step_curves(run, corners):
    rows = []
    folders = []
    for corner in corners:
        folder = run.folder_of("load_step", corner)
        folders.append(folder)
        time, (vout, current) = measure.read_columns(folder / "load_step.txt", 2)
        window = time >= 50e-6
        time, vout, current = time[window], vout[window], current[window]
        keep = decimate(time, [vout, current], [0.5e-3, 2e-6])
        rows += [[corner, f"{time[k] * 1e6:.5g}", f"{vout[k]:.5f}", f"{current[k] * 1e3:.4g}"]
                 for k in keep]
    return folders, rows


def model_figures(run, worst):
    """Every figure that the model bench printed in each run folder; nothing when the run has no model bench."""
    bench = run.spec / "model"
    if worst is None:
        if bench.is_dir():
            raise RecordError(f"{bench} exists but the report has no model figure")
        return [], []
    folders = sorted(p for p in bench.iterdir() if p.is_dir()) if bench.is_dir() else []
    if not folders:
        raise RecordError(f"{bench}: the report has a model figure but there is no run folder")
    rows = []
    for folder in folders:
        logs = [folder / "command.log", folder / "run.log", folder / "post.log"]
        found = {}
        for log in logs:
            if log.is_file():
                for line in log.read_text().splitlines():
                    match = PRINTED.match(line)
                    if match:
                        try:
                            found[match.group(1)] = float(match.group(2))
                        except ValueError:
                            raise RecordError(f"{log}: {match.group(1)} is not a number")
        missing = [n for n in MODEL_FIGURES if n not in found]
        if missing:
            raise RecordError(f"{folder}: the model bench printed no {', '.join(missing)}")
        rows += [[folder.name, name, number(value)] for name, value in found.items()]
    return folders, rows


# REFERENCE CORE RUN

def core_figures(run):
    figures = run.report.get("figures", {})
    rows = []
    for name, unit in (("ref_core.area_um2", "um2"), ("ref_core.wiring_fF", "fF")):
        if name not in figures:
            raise RecordError(f"{run.report_path}: no {name}")
        rows.append([name, number(figures[name]), unit])
    checks = run.report.get("checks", {})
    for check in ("drc", "lvs", "pex", "spec", "faults"):
        if check not in checks:
            raise RecordError(f"{run.report_path}: no {check} check")
        text = "; ".join(item.get("text", "") for item in checks[check].get("items", []))
        rows.append([f"check.{check}", checks[check].get("status", ""), text])
    rows.append(["verdict", run.report.get("verdict", ""), ""])
    return rows


# MAIN

CURVES = {
    "trim_sweeps.csv": ("trim", trim_curves, ["corner", "supply_v", "temp_c", "untrimmed_v", "trimmed_v"],
                        "nominal part of each corner (no mismatch), no load"),
    "loop_gain.csv": ("stability", loop_curves, ["corner", "iload", "freq_hz", "gain_db", "phase_deg"],
                      "Tian loop gain, mid-scale codes, 100 pF, decimated to 0.2 dB and 1 deg"),
    "psrr.csv": ("psrr", psrr_curves, ["corner", "freq_hz", "psrr_db"],
                 "2 mA, 1.5 V supply, mid-scale codes, decimated to 0.1 dB"),
    "noise.csv": ("noise", noise_curves, ["corner", "freq_hz", "density_nv_rthz"],
                  "output noise density, 2 mA, mid-scale codes, decimated to 1.2 %"),
    "startup.csv": ("startup", startup_curves, ["corner", "ramp", "iload", "time_us", "vout_v"],
                    "supply ramp from 0 V, 2 mA drawn by a 600 ohm resistor, decimated to 4 mV"),
    "line.csv": ("line", line_curves, ["corner", "lcen", "supply_v", "vout_v"],
                 "2 mA, mid-scale codes, supply ramped from 1.98 to 1.5 V in 100 us, decimated to 0.05 mV"),
    "load_step.csv": ("load_step", load_step_curves, ["corner", "time_us", "vout_v", "iload_ma"],
                      "from 50 us, 0.1 to 2 mA and back with 1 us edges, decimated to 0.5 mV"),
}


def record(run_folder, core_folder, out, curves_from, made_by):
    run = Run(run_folder, CONFIG)
    core = Run(core_folder, CORE_CONFIG)
    corners, rows = load_config(CONFIG)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    summary, values = record_rows(run, CONFIG)
    core_summary, core_values = record_rows(core, CORE_CONFIG)
    write_csv(out / "rows.csv", run.header(all_folders(run)) + [f"core run: {core.command}, {core.date}"],
              ROW_COLUMNS, summary + core_summary, made_by)
    write_csv(out / "values.csv", run.header(all_folders(run)) + [f"core run: {core.command}, {core.date}"],
              VALUE_COLUMNS, values + core_values, made_by)
    write_csv(out / "core.csv", core.header(all_folders(core)), ["name", "value", "detail"],
              core_figures(core), made_by)

    for name, (bench, reader, columns, note) in CURVES.items():
        source = run
        bench_corners = corners
        if bench in curves_from:
            source = Run(curves_from[bench], CONFIG, bench=bench)
            bench_corners = [c for c in corners if (source.spec / bench).is_dir()
                             and any(p.name.startswith(c + "_") or p.name == c
                                     for p in (source.spec / bench).iterdir())]
            if not bench_corners:
                raise RecordError(f"{source.spec / bench}: no run folder of any corner")
        folders, lines = reader(source, bench_corners)
        write_csv(out / name, source.header(folders, note, bench_corners), columns, lines, made_by)

    trim_row = next(row for row in rows if row["name"] == "output_error_trimmed")
    folders, lines = trim_parts(run, trim_row.get("corners", corners), trim_row.get("samples", 0))
    write_csv(out / "trim_parts.csv", run.header(folders, "sample empty: nominal part of the corner"),
              ["corner", "sample", "dtrim", "ptrim", "err_signed_pct", "err_untrimmed_pct", "tc_ppm"],
              lines, made_by)

    worst = run.report.get("figures", {}).get("spec.model_agreement")
    folders, lines = model_figures(run, worst)
    header = run.header(folders) if folders else run.header(all_folders(run), "the run has no model bench")
    write_csv(out / "model.csv", header, ["folder", "figure", "value"], lines, made_by)


def parse_sources(pairs):
    sources = {}
    benches = {bench for bench, *_ in CURVES.values()}
    for pair in pairs:
        bench, _, folder = pair.partition("=")
        if bench not in benches or not folder:
            raise RecordError(f"--curves {pair!r}: expected BENCH=FOLDER with BENCH one of "
                              f"{', '.join(sorted(benches))}")
        sources[bench] = Path(folder)
    return sources


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nukta_rail.record")
    parser.add_argument("--run", default="build/signoff/nukta_rail")
    parser.add_argument("--core-run", default="build/signoff/ref_core")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--curves", action="append", default=[], metavar="BENCH=FOLDER",
                        help="take a bench's curves from a `signoff sim` folder instead")
    arguments = parser.parse_args(argv)
    made_by = "python3 -m nukta_rail.record" + "".join(
        f" {shlex.quote(a)}" for a in (argv if argv is not None else sys.argv[1:]))
    try:
        record(arguments.run, arguments.core_run, arguments.out,
               parse_sources(arguments.curves), made_by)
    except (RecordError, MeasurementError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
