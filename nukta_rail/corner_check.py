"""Holds the mismatch rows to their limits at the non-typical corners.

The sign-off judges a row with mismatch samples on the typical corner's samples
alone, although its testbench also runs at the other corners. This reads those
runs from the last `signoff run` and holds them to the same limits. A figure
that misses its limit fails unless signoff/pending lists it under
corners:ROW.
"""

import re
import sys
import tomllib
from pathlib import Path

ROWS = {
    "output_error_trimmed": ("trim", "command.log", "err_pct"),
    "ptat_startup": ("ptat_start", "post.log", "settle_us"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class CheckError(RuntimeError):
    pass


def limits(path):
    spec = tomllib.loads(Path(path).read_text())
    typical = [c["name"] for c in spec["corner"] if c["name"] == "tt"]
    if not typical:
        raise CheckError("no typical corner")
    others = [c["name"] for c in spec["corner"] if c["name"] != "tt"]
    rows = {row["name"]: row for row in spec["spec"]}
    return others, rows


def figure(path, name):
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    values = [FIGURE.match(line) for line in path.read_text().splitlines()]
    found = [float(m.group(2)) for m in values if m and m.group(1) == name]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} values of {name}")
    return found[0]


def runs(root, bench, corner):
    folder = root / bench
    found = [p for p in folder.glob(f"{corner}*") if p.is_dir() and "sample" not in p.name
             and (p.name == corner or p.name.startswith(corner + "_"))]
    if not found:
        raise CheckError(f"no run of {bench} at {corner} under {folder}")
    return sorted(found)


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def check(root, limits_path, pending_path):
    corners, rows = limits(limits_path)
    pending = pending_keys(pending_path)
    failed = False
    for row_name, (bench, log, name) in ROWS.items():
        row = rows[row_name]
        if "max" not in row:
            raise CheckError(f"{row_name} has no max")
        for corner in corners:
            for run in runs(root, bench, corner):
                value = figure(run / log, name)
                met = value <= row["max"]
                where = run.name
                if met:
                    print(f"met    {row_name} {value:g} (at most {row['max']:g}) at {where}")
                elif f"corners:{row_name}" in pending:
                    print(f"unmet  {row_name} {value:g} (at most {row['max']:g}) at {where}, pending")
                else:
                    print(f"FAIL   {row_name} {value:g} (at most {row['max']:g}) at {where}")
                    failed = True
    return not failed


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/nukta_rail/spec")
    try:
        ok = check(root, "signoff/nukta_rail.limits.toml", "signoff/pending")
    except (CheckError, KeyError, ValueError, OSError) as error:
        print(f"corner check could not run: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
