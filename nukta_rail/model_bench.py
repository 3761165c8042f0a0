"""Model testbench: fits the model from block runs, trims it, and compares it with the whole circuit."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from nukta_rail import measure, model, trim, trim_bench
from nukta_rail.design import DESIGN
from nukta_rail.measure import MeasurementError
from nukta_rail.model import ModelError
from nukta_rail.trim_bench import Session

SWEEP = (-40, 125, 5)
AMP_TEMPERATURES = (-40, -20, 0, 20, 40, 60, 80, 100, 125)
FORCE = (0.45, 0.60)       # V on fb_force for the DAC legs and its output conductance
VOUT_HOLD = 1.2            # V on the pass device's drain and the divider's top
FB_SOURCE_OHMS = 15e3      # the divider's resistance seen from the tap
TARGETS = (17e-6, 25e-6, 35e-6, 50e-6, 70e-6)   # A, pass currents at which the core is solved
TOLERANCE = 0.15           # a point within 15 % of a target current counts for it
BRACKET = (1e-6, 1e-3)     # A, outside it the amplifier is taken as saturated
STEP = 0.25e-3             # V, first input step when the target is not yet bracketed
MAX_POINTS = 30
DIVIDER_IIN = 4.5e-6       # A, stands for ptat_gen's idac into the DAC of the divider run
# The divider's own noise is taken with a noiseless sink on fb_force, because the DAC's
# noise reaches vout through R2 and is counted once, as ptat_dac.
NOISE_SINK = 26e-6         # A

# The core is run without the loop: the amplifier input is driven through the
# divider's resistance, vg is loaded by pass_dev and miller_comp with the drain held,
# and idac feeds ptat_dac with its output held. line_comp sources into its own held
# node, so that its current is not mixed with the DAC's legs. The DAC bits have their
# own sources, so that a code change needs no reset.
CORE_DECK = """\
nukta_rail model: reference core with its loads
.include {header}
.include {netlist}
.option {solver}reltol=1e-4
vsrc vsrc 0 dc {supply} ac 1
rsup vsrc vdd 1
vin fbsrc 0 dc {fb} ac 1
rin fbsrc fb {fb_ohms} noisy=0
xcore vdd vdd 0 fb vg idac ref_core
xpass vdd vg vout irep isw pass_dev
xcomp vg vout 0 irep isw miller_comp
vout vout 0 dc {vout}
xdac vdd 0 idac force p4 p3 p2 p1 p0 ptat_dac
vforce force 0 dc {force}
hsense isense 0 vforce 1
xlc vdd 0 lcen comp line_comp
vlcen lcsrc 0 dc {lcen}
rlcen lcsrc lcen 1k
vcomp comp 0 dc {force}
hcomp icomp 0 vcomp 1
{bits}
{save}
.end
"""

DIVIDER_DECK = """\
nukta_rail model: divider loaded by ptat_dac
.include {header}
.include {netlist}
.option {solver}reltol=1e-4
vsrc vsrc 0 dc {supply}
rsup vsrc vdd 1
vout vout 0 dc {vout} ac 1
xdiv vout 0 vdd force fb_sense d4 d3 d2 d1 d0 divider
vsink force sink 0
{load}
cgate fb_sense 0 200f
{bits}
{save}
.end
"""

DAC_DEVICES = ["xmf"] + [f"xmb{bit}" for bit in range(5)]


def probe(device):
    return f"@m.xdac.{device}.msky130_fd_pr__nfet_01v8[id]"


def bit_sources(prefix, node, code, supply):
    lines = []
    for bit in range(5):
        level = supply if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} n{prefix}{bit} 0 dc {level}")
        lines.append(f"r{prefix}{bit} n{prefix}{bit} {node}{bit} 1k")
    return "\n".join(lines)


def set_bits(session, prefix, code, supply):
    session.run("\n".join(f"alter v{prefix}{bit} dc = {supply if (code >> bit) & 1 else 0.0}"
                          for bit in range(5)))


def write_core_deck(folder, header, netlist, supply, noise=False, mode=0):
    """Core deck; the noise deck keeps the default solver and saves every vector."""
    trim_bench.check_netlist(Path(netlist).read_text())
    deck = Path(folder) / f"core_{'noise_' if noise else ''}{supply:.2f}.sp"
    save = ".save v(xcore.vctat) v(vg) i(vout) i(vforce) i(vcomp) " + " ".join(probe(d) for d in DAC_DEVICES)
    deck.write_text(CORE_DECK.format(
        header=header, netlist=netlist, supply=supply, fb=0.8, fb_ohms=FB_SOURCE_OHMS,
        lcen=supply * trim_bench.check_mode(mode),
        vout=VOUT_HOLD, force=FORCE[0], bits=bit_sources("p", "p", 31, supply),
        solver="" if noise else "klu ", save="" if noise else save))
    return deck


def write_divider_deck(folder, header, netlist, supply, noise=False, ptrim=trim.MID_CODE,
                       dtrim=trim.MID_CODE):
    trim_bench.check_netlist(Path(netlist).read_text())
    deck = Path(folder) / f"divider{'_noise' if noise else ''}.sp"
    taps = " ".join(f"v(xdiv.tap{code})" for code in range(1, 32))
    deck.write_text(DIVIDER_DECK.format(
        header=header, netlist=netlist, supply=supply, vout=VOUT_HOLD,
        bits="\n".join([bit_sources("p", "p", ptrim, supply), bit_sources("d", "d", dtrim, supply)]),
        load=f"isink sink 0 dc {NOISE_SINK}" if noise else
             f"xdac vdd 0 iin sink p4 p3 p2 p1 p0 ptat_dac\niin vdd iin {DIVIDER_IIN}",
        solver="" if noise else "klu ",
        save="" if noise else f".save v(vout) v(force) i(vout) i(vsink) v(fb_sense) {taps}"))
    return deck


def temperature_sweep(session, folder, name, vectors):
    session.run(f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}\nwrdata {name}.txt {' '.join(vectors)}")
    temperature, columns = measure.read_columns(folder / f"{name}.txt", len(vectors))
    expected = np.arange(SWEEP[0], SWEEP[1] + 1, SWEEP[2])
    if temperature.shape != expected.shape or not np.allclose(temperature, expected):
        raise MeasurementError(f"{name}: temperature sweep does not run {SWEEP[0]} to {SWEEP[1]} C")
    return temperature, columns


# CORE

def core_sweep(session, folder, supply):
    vectors = ["v(xcore.vctat)", "i(vforce)"] + [probe(d) for d in DAC_DEVICES] + ["i(vcomp)"]
    tag = f"{supply:.2f}"

    # every bit on, then off, at the low force voltage
    temperature, on = temperature_sweep(session, folder, f"core_on_{tag}", vectors)
    set_bits(session, "p", 0, supply)
    _, off = temperature_sweep(session, folder, f"core_off_{tag}", vectors)

    # every bit on at the high force voltage
    set_bits(session, "p", 31, supply)
    session.run(f"alter vforce dc = {FORCE[1]}")
    _, high = temperature_sweep(session, folder, f"core_high_{tag}", vectors)
    session.run(f"alter vforce dc = {FORCE[0]}")

    # The legs must add up to the current drawn from fb_force, or a probe name is wrong.
    for columns, what in ((on, "on"), (off, "off")):
        legs = np.sum(columns[2:-1], axis=0)
        if not np.allclose(legs, -columns[1], rtol=1e-3, atol=1e-9):
            raise MeasurementError(f"DAC legs ({what}) do not add up to the sunk current")
    return model.CoreSweep(
        supply=supply, temperature=temperature, vctat=on[0],
        sink_fixed=on[2], sink_on=np.array(on[3:-1]), sink_off=np.array(off[3:-1]),
        sink_high=-high[1], force_low=FORCE[0], force_high=FORCE[1], comp=on[-1])


def input_point(session, folder, fb):
    session.run(f"alter vin dc = {fb:.8f}\nop\nwrdata amp_vg.txt v(vg)\nwrdata amp_ipass.txt i(vout)")
    return measure.read_point(folder / "amp_vg.txt"), measure.read_point(folder / "amp_ipass.txt")


def next_input(points, target, step):
    """Input for the next operating point: false position between the points that bracket the
    target current, or a growing step past the last point when none does yet."""
    fb = np.array([p[0] for p in points])
    level = np.log(np.maximum([p[2] for p in points], 1e-15))
    order = np.argsort(fb)
    fb, level = fb[order], level[order]
    goal = np.log(target)
    above = np.nonzero(level >= goal)[0]
    below = np.nonzero(level < goal)[0]
    if above.size and below.size:
        j, k = above.max(), below.min()
        if k != j + 1:
            raise MeasurementError("pass current does not fall steadily with the amplifier input")
        return fb[j] + (goal - level[j]) / (level[k] - level[j]) * (fb[k] - fb[j])
    if below.size:
        return fb[0] - step
    return fb[-1] + step


def amp_point(session, folder, supply, temperature, centre):
    """Operating points of the core whose pass current covers TARGETS, found by false position."""
    session.run(f"option temp={temperature}")
    points = []
    fb = centre
    for _ in range(MAX_POINTS):
        vg, ipass = input_point(session, folder, fb)
        points.append((fb, vg, ipass))
        missing = [target for target in TARGETS
                   if not any(abs(np.log(max(p[2], 1e-15) / target)) < TOLERANCE for p in points)]
        if not missing:
            break
        outside = sum(1 for p in points if not BRACKET[0] <= p[2] <= BRACKET[1])
        fb = next_input(points, missing[0], STEP * 2 ** min(outside, 6))
    else:
        raise MeasurementError(f"amplifier at {temperature} C, {supply} V: no input gives "
                               f"{TARGETS[0] * 1e6:.0f} to {TARGETS[-1] * 1e6:.0f} uA in {MAX_POINTS} points")
    fb, vg, ipass = (np.array(column) for column in zip(*sorted(points)))
    reference = next_input(points, model.I_REF, STEP)
    return model.AmpPoint(float(temperature), fb, vg, ipass), reference


def core_runs(folder, header, netlist, supply, mode=0):
    session = Session(write_core_deck(folder, header, netlist, supply, mode=mode))
    try:
        sweep = core_sweep(session, folder, supply)
        points = []
        offset = 0.0
        for temperature in AMP_TEMPERATURES:
            vctat = float(np.interp(temperature, sweep.temperature, sweep.vctat))
            point, centre = amp_point(session, folder, supply, temperature, vctat + offset)
            offset = centre - vctat
            points.append(point)
    finally:
        session.close()
    return sweep, points


# DIVIDER

def divider_run(folder, header, netlist, supply):
    session = Session(write_divider_deck(folder, header, netlist, supply))
    vectors = ["v(vout)", "v(force)", "i(vout)", "i(vsink)", "v(fb_sense)"] + \
              [f"v(xdiv.tap{code})" for code in range(1, 32)]
    try:
        temperature, columns = temperature_sweep(session, folder, "divider", vectors)
    finally:
        session.close()
    vout, force, i_vout, i_sink, sense = columns[:5]
    taps = np.array([force] + list(columns[5:]))
    if not np.allclose(sense, taps[trim.MID_CODE], rtol=0, atol=20e-6):
        raise MeasurementError("divider: fb_sense does not follow tap 16 at mid-scale")
    return model.DividerSweep(temperature=temperature, vout=vout, taps=taps,
                              i_r2=-i_vout, isink=i_sink)


# NOISE

# The specification's band, 0.1 to 10 kHz, read as the noise testbench reads it
NOISE_BAND = "dec 20 100 10k"


def read_totals(path, names):
    """Values that `print NAME ... > file` wrote, one 'name = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unparsed line {line!r}")
        if not equals or not math.isfinite(number) or number < 0:
            raise MeasurementError(f"{path}: bad value in {line!r}")
        found[name.strip()] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


def noise_runs(folder, header, netlist, supply, vfb, dtrim, ptrim, mode=0):
    """Block noise, 100 Hz to 10 kHz, at the corner's temperature with the amplifier input at vfb."""
    session = Session(write_core_deck(folder, header, netlist, supply, noise=True, mode=mode))
    try:
        set_bits(session, "p", ptrim, supply)
        vg, ipass = input_point(session, folder, vfb)
        if not BRACKET[0] <= ipass <= BRACKET[1]:
            raise MeasurementError(f"noise run: pass current {ipass:.3g} A, the amplifier is saturated")
        session.run(f"noise v(xcore.vctat) vsrc {NOISE_BAND}\nprint onoise_total > noise_ctat.txt\n"
                    f"noise v(isense) vsrc {NOISE_BAND}\nprint onoise_total > noise_dac.txt\n"
                    f"noise v(icomp) vsrc {NOISE_BAND}\nprint onoise_total > noise_comp.txt\n"
                    f"noise v(vg) vin {NOISE_BAND}\nprint inoise_total > noise_amp.txt")
    finally:
        session.close()
    session = Session(write_divider_deck(folder, header, netlist, supply, noise=True, ptrim=ptrim, dtrim=dtrim))
    try:
        session.run(f"op\nnoise v(fb_sense) vout {NOISE_BAND}\nprint onoise_total > noise_divider.txt")
    finally:
        session.close()
    (ctat,) = read_totals(folder / "noise_ctat.txt", ["onoise_total"])
    (dac,) = read_totals(folder / "noise_dac.txt", ["onoise_total"])
    (comp,) = read_totals(folder / "noise_comp.txt", ["onoise_total"])
    (amp,) = read_totals(folder / "noise_amp.txt", ["inoise_total"])
    (divider,) = read_totals(folder / "noise_divider.txt", ["onoise_total"])

    # The input-referred noise of the amplifier includes Vctat on its other input.
    if amp < ctat:
        raise MeasurementError("amplifier input noise below the Vctat noise it contains")
    return {"ctat_gen": ctat, "ptat_dac": dac, "error_amp": math.sqrt(amp ** 2 - ctat ** 2),
            "divider": divider, "line_comp": comp}


# WHOLE CIRCUIT

def whole_circuit(folder, header, netlist, root, supply, dtrim, ptrim, mode=0):
    setup = (header, netlist, root, mode)
    solved = trim_bench.solve(folder, setup, "whole_start", dtrim, ptrim)
    session = Session(trim_bench.write_deck(folder, *setup, name="whole", codes=(dtrim, ptrim),
                                            nodeset=folder / "whole_start_nodeset.spice"))
    try:
        session.run(f"dc temp {trim.READ_TEMPS[0]} {trim.READ_TEMPS[0]} 1\nwrdata whole_check.txt v(vout)")
        trim_bench.same_part(measure.read_point(folder / "whole_check.txt"), solved, "27 C point")
        session.run(f"alterparam vsup={supply}\nreset\n"
                    f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}\nwrdata whole_sweep.txt v(vout)")
    finally:
        session.close()
    temperature, (vout,) = measure.read_columns(folder / "whole_sweep.txt", 1)
    expected = np.arange(SWEEP[0], SWEEP[1] + 1, SWEEP[2])
    if temperature.shape != expected.shape or not np.allclose(temperature, expected):
        raise MeasurementError("whole-circuit sweep does not run -40 to 125 C")
    return temperature, vout


def largest_deviation(modelled, simulated):
    modelled = np.asarray(modelled, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if modelled.shape != simulated.shape or modelled.size == 0:
        raise MeasurementError("model and transistor sweeps differ in length")
    return float(np.max(np.abs(modelled - simulated)))


def run(folder, header, netlist, root, supply, mode=0):
    started = time.monotonic()
    supplies = sorted({model.READ_SUPPLY, supply})
    runs = [core_runs(folder, header, netlist, s, mode) for s in supplies]
    divider = divider_run(folder, header, netlist, supply)
    parameters = model.fit([r[0] for r in runs], [r[1] for r in runs], divider)
    part = model.Model(parameters)
    blocks_s = time.monotonic() - started

    dtrim, ptrim = trim.trim(DESIGN, part.read)
    temperature, simulated = whole_circuit(folder, header, netlist, root, supply, dtrim, ptrim, mode)
    modelled = np.array([part.vout(t, supply, dtrim, ptrim) for t in temperature])
    deviation = largest_deviation(modelled, simulated)
    model_error, model_tc = model.box(modelled)
    error, tc = model.box(simulated)
    temperature_corner = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vfb, _, _ = part.operating_point(temperature_corner, supply, dtrim, ptrim)
    sources = noise_runs(folder, header, netlist, supply, vfb, dtrim, ptrim, mode)
    gains = part.noise_gains(temperature_corner, dtrim)
    noise = model.output_noise(gains, sources)

    np.savetxt(folder / "comparison.txt", np.column_stack([temperature, modelled, simulated]),
               header="temperature_c vout_model_v vout_transistors_v")

    print(f"lcen = {mode}")
    print(f"dtrim = {dtrim}")
    print(f"ptrim = {ptrim}")
    print(f"max_dev_mv = {deviation * 1e3:.4f}")
    print(f"model_err_pct = {model_error:.4f}")
    print(f"model_tc_ppm = {model_tc:.2f}")
    print(f"model_noise_uvrms = {noise * 1e6:.2f}")
    for name in sorted(sources):
        print(f"noise_{name}_uvrms = {gains[name] * sources[name] * 1e6:.2f}")
    print(f"transistor_err_pct = {error:.4f}")
    print(f"transistor_tc_ppm = {tc:.2f}")
    print(f"block_runs_s = {blocks_s:.1f}")
    print(f"total_s = {time.monotonic() - started:.1f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and supply):
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set",
              file=sys.stderr)
        return 2
    try:
        run(Path(folder), header, netlist, Path.cwd(), float(supply),
            trim_bench.check_mode(os.environ.get("SIGNOFF_LCEN", "0")))
    except (MeasurementError, ModelError, trim.TrimError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
