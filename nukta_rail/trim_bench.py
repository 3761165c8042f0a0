"""Trim testbench: trims one part (corner and mismatch sample) on transistors, then sweeps it.

Run by the sign-off as a command bench. Every ngspice run includes the same
header and netlist, so one sample keeps its mismatch draws from run to run.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from nukta_rail import measure, trim
from nukta_rail.design import DESIGN
from nukta_rail.measure import MeasurementError

SUPPLIES = (1.5, 1.8, 1.98)
READ_SUPPLY = 1.8
SWEEP = (-40, 125, 5)

DECK = """\
nukta_rail trim: dtrim {dtrim}, ptrim {ptrim}
.include {header}
.include {netlist}
.include {root}/netlist/ref_core.spice
.include {root}/netlist/nukta_rail.spice
.include {root}/benches/lib/trim_pins.spice
.param vsup={supply}
vsrc vsrc 0 dc {{vsup}}
rsup vsrc vdd 1
xtrim vsrc 0 d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode={dtrim} pcode={ptrim}
xdut vdd 0 vout d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail
.control
set num_threads=1
{analyses}
.endc
.end
"""


def sweep_analyses(tag):
    lines = []
    for supply in SUPPLIES:
        lines += [f"alterparam vsup={supply}", "reset",
                  f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                  f"wrdata {tag}_{supply:.2f}.txt v(vout)"]
    return "\n".join(lines)


def simulate(folder, name, dtrim, ptrim, analyses):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=Path.cwd(), dtrim=trim.check_code(dtrim), ptrim=trim.check_code(ptrim),
        supply=READ_SUPPLY, analyses=analyses))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log.open("w"),
                            stderr=subprocess.STDOUT, timeout=1800)
    failed = [line for line in log.read_text().splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise MeasurementError(f"{deck}: ngspice failed, see {log}")


def read_sweep(path):
    temperature, (vout,) = measure.read_columns(path, 1)
    return temperature, vout


def box_errors(folder, tag):
    values = {}
    for supply in SUPPLIES:
        temperature, vout = read_sweep(folder / f"{tag}_{supply:.2f}.txt")
        if temperature[0] != SWEEP[0] or temperature[-1] != SWEEP[1]:
            raise MeasurementError(f"{tag} sweep at {supply} V does not span {SWEEP[0]} to {SWEEP[1]} C")
        values[supply] = vout
    everything = np.concatenate(list(values.values()))
    error_pct = measure.worst(list((everything - trim.TARGET) / trim.TARGET * 100))
    typical = values[READ_SUPPLY]
    tc_ppm = (typical.max() - typical.min()) / (trim.TARGET * (SWEEP[1] - SWEEP[0])) * 1e6
    return abs(error_pct), tc_ppm


def run(folder):
    # mid-scale: the two readings and the untrimmed sweep
    simulate(folder, "untrimmed", 16, 16,
             "dc temp 27 110 83\nwrdata readings.txt v(vout)\n" + sweep_analyses("untrimmed"))
    temperature, vout = read_sweep(folder / "readings.txt")
    readings = list(zip(temperature.tolist(), vout.tolist()))
    ptrim = trim.slope_code(DESIGN, readings)

    # slope code applied: a fresh 27 C reading
    simulate(folder, "fresh", 16, ptrim, "dc temp 27 27 1\nwrdata fresh.txt v(vout)")
    vout = measure.read_point(folder / "fresh.txt")
    dtrim = trim.absolute_code(DESIGN, readings, ptrim, (27.0, vout))

    # trimmed part over temperature and supply
    simulate(folder, "trimmed", dtrim, ptrim, sweep_analyses("trimmed"))
    error_pct, tc_ppm = box_errors(folder, "trimmed")
    untrimmed_pct, _ = box_errors(folder, "untrimmed")
    print(f"readings_v = {readings[0][1]:.6f}")
    print(f"dtrim = {dtrim}")
    print(f"ptrim = {ptrim}")
    print(f"err_untrimmed_pct = {untrimmed_pct:.4f}")
    print(f"err_pct = {error_pct:.4f}")
    print(f"tc_ppm = {tc_ppm:.2f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("trim bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        run(Path(folder))
    except (MeasurementError, trim.TrimError, subprocess.TimeoutExpired) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
