"""Trim testbench: trims one part (corner and mismatch sample) on transistors, then sweeps it.

Run by the sign-off as a command bench. The part is solved from scratch at 27 C,
first at mid-scale and later at its trimmed codes, and every node voltage of that
point seeds the process that reads or sweeps at those codes. Every process includes
the same header and netlist, so all see the same mismatch draws, and the seeded
process must repeat the seed's vout at 27 C.
"""

import os
import re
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

SAME_PART_V = 0.5e-3

# From scratch every operating point of the macro needs gmin stepping, about 1.5 s
# each on the extracted core. Started from nodesets of a solved point, Newton
# converges directly. The tighter reltol keeps the sweeps within a few uV of a
# from-scratch solution. KLU is safe here because no .noise runs.
DECK = """\
nukta_rail trim
.include {header}
.include {netlist}
.include {root}/netlist/nukta_rail.spice
.include {root}/benches/lib/trim_pins.spice
{nodeset}
.param vsup={supply}
.param dcode={dtrim}
.param pcode={ptrim}
.param lcen={mode}
.option klu reltol=1e-4
vsrc vsrc 0 dc {{vsup}}
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode={{dcode}} pcode={{pcode}} lcen={{lcen}}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail
.save v(vout)
.end
"""

NODE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(error\b|.*\bno such command\b|.*\baborted\b|.*\btoo small\b)", re.IGNORECASE)


def check_netlist(text):
    """The sign-off's netlist must bring the reference core, exactly once."""
    count = sum(1 for name in SUBCKT.findall(text) if name.lower() == "ref_core")
    if count != 1:
        raise MeasurementError(f"the netlist defines ref_core {count} times, expected once")


def check_mode(text):
    """lcen as the sign-off passes it: 0 for the mode without the branch, 1 with it."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"lcen must be 0 or 1, not {text!r}")
    if value not in (0.0, 1.0):
        raise MeasurementError(f"lcen must be 0 or 1, not {text!r}")
    return int(value)


def write_deck(folder, header, netlist, root, mode=0, name="trim", codes=(16, 16), nodeset=None):
    check_netlist(Path(netlist).read_text())
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=root,
                                nodeset=f".include {nodeset}" if nodeset else "",
                                supply=READ_SUPPLY, dtrim=trim.check_code(codes[0]),
                                ptrim=trim.check_code(codes[1]), mode=check_mode(mode)))
    return deck


def nodesets(path):
    """Turn the .ic lines that wrnodev writes into .nodeset lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number {match.group(2)!r}")
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise MeasurementError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, fed a block of commands at a time."""

    def __init__(self, deck):
        self.log = deck.with_suffix(".log").open("w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=deck.parent, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run("set num_threads=1")

    def run(self, commands):
        self.count += 1
        marker = f"trim_block_{self.count}_done"
        self.process.stdin.write(commands + f"\necho {marker}\n")
        self.process.stdin.flush()
        failures = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError(f"ngspice ended before the block finished, see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            if FAILURE.match(line.split("->", 1)[-1]):
                failures.append(line.strip())
        if failures:
            raise MeasurementError(f"ngspice: {failures[0]}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def set_codes(session, dtrim, ptrim):
    session.run(f"alterparam dcode={trim.check_code(dtrim)}\n"
                f"alterparam pcode={trim.check_code(ptrim)}")


def sweep(session, tag):
    for supply in SUPPLIES:
        session.run(f"alterparam vsup={supply}\nreset\n"
                    f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}\n"
                    f"wrdata {tag}_{supply:.2f}.txt v(vout)")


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


def trim_part(session, folder):
    # mid-scale readings
    session.run(f"dc temp {trim.READ_TEMPS[0]} {trim.READ_TEMPS[1]} "
                f"{trim.READ_TEMPS[1] - trim.READ_TEMPS[0]}\nwrdata readings.txt v(vout)")
    temperature, vout = read_sweep(folder / "readings.txt")
    readings = list(zip(temperature.tolist(), vout.tolist()))
    ptrim = trim.slope_code(DESIGN, readings)

    # slope code applied, fresh 27 C reading
    set_codes(session, trim.MID_CODE, ptrim)
    session.run(f"reset\ndc temp {trim.READ_TEMPS[0]} {trim.READ_TEMPS[0]} 1\nwrdata fresh.txt v(vout)")
    fresh = measure.read_point(folder / "fresh.txt")
    dtrim = trim.absolute_code(DESIGN, readings, ptrim, (trim.READ_TEMPS[0], fresh))
    return readings, ptrim, dtrim


def solve(folder, setup, name, dtrim, ptrim):
    """One point at 27 C and the reading supply from scratch, in its own process.

    Writes NAME_nodeset.spice for the processes that follow and returns vout.
    """
    deck = write_deck(folder, *setup, name=name, codes=(dtrim, ptrim))
    session = Session(deck)
    try:
        session.run(f"dc temp {trim.READ_TEMPS[0]} {trim.READ_TEMPS[0]} 1\n"
                    f"wrdata {name}.txt v(vout)\nwrnodev {name}_nodes.txt")
    finally:
        session.close()
    (folder / f"{name}_nodeset.spice").write_text(nodesets(folder / f"{name}_nodes.txt"))
    return measure.read_point(folder / f"{name}.txt")


def same_part(vout, solved, what):
    if abs(vout - solved) > SAME_PART_V:
        raise MeasurementError(f"{what}: {vout:.6f} V against {solved:.6f} V from scratch, "
                               "so the ngspice processes do not see the same part")


def run(folder, header, netlist, root, mode=0):
    setup = (header, netlist, root, mode)
    mid = trim.MID_CODE

    # readings, fresh reading and untrimmed sweeps, started from the mid-scale point
    solved = solve(folder, setup, "start", mid, mid)
    session = Session(write_deck(folder, *setup, name="readings", codes=(mid, mid),
                                 nodeset=folder / "start_nodeset.spice"))
    try:
        readings, ptrim, dtrim = trim_part(session, folder)
        same_part(readings[0][1], solved, "27 C reading")
        set_codes(session, mid, mid)
        sweep(session, "untrimmed")
    finally:
        session.close()

    # trimmed sweeps, started from the trimmed point
    solved = solve(folder, setup, "trimmed_start", dtrim, ptrim)
    session = Session(write_deck(folder, *setup, name="trimmed", codes=(dtrim, ptrim),
                                 nodeset=folder / "trimmed_start_nodeset.spice"))
    try:
        session.run(f"dc temp {trim.READ_TEMPS[0]} {trim.READ_TEMPS[0]} 1\n"
                    "wrdata trimmed_check.txt v(vout)")
        same_part(measure.read_point(folder / "trimmed_check.txt"), solved, "trimmed 27 C point")
        sweep(session, "trimmed")
    finally:
        session.close()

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
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("trim bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        run(Path(folder), header, netlist, Path.cwd(), check_mode(os.environ.get("SIGNOFF_LCEN", "0")))
    except (MeasurementError, trim.TrimError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
