import argparse
import csv
import datetime
import hashlib
import json
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
BEGIN = "<!-- results: written by crossings/table.py -->"
END = "<!-- end of results -->"


class TableError(Exception):
    pass


def read_run(folder):
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise TableError(f"{path}: missing, the run did not finish")
    report = json.loads(report_path.read_text())
    if "spec" not in report.get("checks", {}):
        raise TableError(f"{report_path}: no spec check")
    with values_path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values:
        raise TableError(f"{values_path}: no values")
    return report, values, report_path.stat().st_mtime


def check_inputs(report):
    for name, digest in report.get("inputs", {}).items():
        path = Path(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise TableError(f"{name} changed after the run, so the table would not match it")


def check_rows(config, spec):
    known = {item["name"] for item in spec["items"]}
    known |= {name.split(".", 1)[1] for name in spec.get("figures", {})}
    known |= {note.split()[2].rstrip(",") for note in spec.get("notes", [])
              if note.startswith("stretch row ")}
    for row in config["spec"]:
        if row["name"] not in known:
            raise TableError(f"row {row['name']} is not in the run: the configuration changed after it")


def split_where(where):
    corner, *params = where.split()
    return corner, ", ".join(params)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "reported"
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    text = f"{text} {row.get('unit', '')}".strip()
    return f"{text} (stretch)" if row.get("stretch") else text


def judged(row, value):
    if row.get("stretch"):
        return "reported"
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "**missed**"
    return "met"


def design_commit():
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "netlist",
                              "benches", str(CONFIG)], capture_output=True, text=True,
                             check=True).stdout.strip()
    return f"{commit} with local changes" if changed else commit


def results(config, report, values, finished, command):
    benches = {bench["name"]: Path(bench.get("deck", bench["name"])).stem
               for bench in config["bench"]}
    corners = [corner["name"] for corner in config["corner"]]
    rows = {row["name"]: row for row in config["spec"]}
    spec = report["checks"]["spec"]
    check_inputs(report)
    check_rows(config, spec)

    by_row = {}
    for entry in values:
        if entry["row"] not in rows:
            raise TableError(f"values.csv names a row that the configuration lacks: {entry['row']}")
        by_row.setdefault(entry["row"], []).append(entry)

    netlists = sorted({entry["netlist"] for entry in values})
    stamp = datetime.datetime.fromtimestamp(finished, datetime.timezone.utc)
    lines = [
        BEGIN,
        "",
        f"The run finished at {stamp:%Y-%m-%d %H:%M} UTC on the design of commit "
        f"{design_commit()}. It was made by `make crossings`, which runs the command below "
        "and then crossings/table.py.",
        "",
        f"    {command}",
        "",
        f"It ended in SIGNOFF {report['verdict']}. The values come from the "
        f"{' and '.join(netlists)} netlists of the leaf cells, and from the extracted core "
        "wherever a testbench reaches ref_core. The run's notes on netlists:",
        "",
        *[f"- {note}" for note in report["checks"]["spec"]["notes"]
          if "simulated from the SPICE netlist" in note],
        "",
        "### Crossings",
        "",
        "| crossing | process | supply | temperature | resistors | capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                     f"{corner['temp']:g} °C | {corner.get('res', 'typical')} | "
                     f"{corner.get('cap', 'typical')} |")

    lines += ["", "### Rows not met", ""]
    misses = [item for item in spec["items"] if item["status"] != "pass"]
    for item in misses:
        lines.append(f"- `{item['name']}` ({item['status']}): {item['text']}")
    if not misses:
        lines.append("Every bound row was met.")

    lines += [
        "",
        "### Every figure",
        "",
        "| testbench | crossing | figure | value | limit | met |",
        "|---|---|---|---|---|---|",
    ]
    unmeasured = []
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        entries = by_row.get(name, [])
        for entry in entries:
            corner, params = split_where(entry["where"])
            label = f"{figure} ({params})" if params else figure
            value = float(entry["value"])
            lines.append(f"| {benches[bench]} | {corner} | {label} | {value:.4g} "
                         f"{row.get('unit', '')} | {limit_text(row)} | {judged(row, value)} |")
        seen = {split_where(entry["where"])[0] for entry in entries}
        missing = [corner for corner in row.get("corners", corners) if corner not in seen]
        for corner in missing:
            lines.append(f"| {benches[bench]} | {corner} | {figure} | no value | "
                         f"{limit_text(row)} | **no value** |")
        if missing:
            unmeasured.append(name)

    if unmeasured:
        lines += ["", "Rows with no value at some crossing, as the run reported them:", ""]
        for name in unmeasured:
            lines.append(f"- `{name}`: {why_unmeasured(spec, name)}")
    lines += ["", END]
    return "\n".join(lines)


def why_unmeasured(spec, name):
    for item in spec["items"]:
        if item["name"] == name:
            return item["text"]
    prefix = f"stretch row {name}, not measured: "
    for note in spec.get("notes", []):
        if note.startswith(prefix):
            return note[len(prefix):]
    return "the run gave no value and no reason"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="output folder of the signoff run")
    parser.add_argument("doc", type=Path, help="document whose results section is rewritten")
    parser.add_argument("--command", required=True, help="the signoff command that made the run")
    args = parser.parse_args(argv[1:])

    try:
        config = tomllib.loads(CONFIG.read_text())
        report, values, finished = read_run(args.run)
        text = args.doc.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise TableError(f"{args.doc}: needs exactly one results section between its markers")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        args.doc.write_text(head + results(config, report, values, finished, args.command) + tail)
    except (TableError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
