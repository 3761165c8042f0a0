"""Post-processing of the testbenches: reads what a run wrote in $SIGNOFF_DIR and prints figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from nukta_rail import measure
from nukta_rail.measure import MeasurementError

NOMINAL = 1.2
RUNNING_BAND = 0.10   # a final output outside 10 % of nominal means the rail never came up
PTAT_BAND = 0.20      # and a final PTAT current outside 20 % of the running one
DIP_WINDOW = 5e-6     # averaging window before the dip and at the end of the record
VG_DELAY = 2e-6       # time the amplifier gets to rail vg once the supply is at the dip's depth

# instance path inside the macro, as written in netlist/, to block name
BLOCKS = {
    "xcore.xptat": "ptat_gen",
    "xcore.xstart": "startup",
    "xcore.xctat": "ctat_gen",
    "xcore.xamp": "error_amp",
    "xpass": "pass_dev",
    "xcomp": "miller_comp",
    "xdiv": "divider",
    "xdac": "ptat_dac",
    "xcout": "cout",
    "xlc": "line_comp",
}

# The extracted core is one flat cell whose devices are renumbered, so its noise
# can only be given for the core as a whole.
CORE = ("xcore", "ref_core")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(name, value):
    print(f"{name} = {value:.6g}")


# STABILITY

def stability(folder):
    frequency, voltage_run = measure.read_complex_columns(folder / "voltage_run.txt", 2)
    other, current_run = measure.read_complex_columns(folder / "current_run.txt", 2)
    if frequency.shape != other.shape or (frequency != other).any():
        raise MeasurementError("the two injection runs have different frequencies")
    loop = measure.tian_loop_gain(voltage_run, current_run)
    unity, phase_margin, gain_margin = measure.loop_margins(frequency, loop)
    if gain_margin == float("inf"):
        # the phase never reaches -180 deg within the sweep; |T| at its top end
        # is then a lower bound of the gain margin, and is what is reported
        gain_margin = -20 * math.log10(abs(loop[-1]))
        print(f"phase stays above -180 deg up to {frequency[-1]:.3g} Hz; gm_db is a lower bound")
    emit("dc_loop_gain_db", 20 * math.log10(abs(loop[0])))
    emit("ugf_mhz", unity / 1e6)
    emit("pm_deg", phase_margin)
    emit("gm_db", gain_margin)


# NOISE

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def block_of(device):
    """Block name for a device path such as m.xdut.xloop.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8."""
    path = device.split(".", 1)[1] if "." in device else device
    path = path.split(".xloop.", 1)[1] if ".xloop." in path else ""
    for prefix, block in BLOCKS.items():
        if path == prefix or path.startswith(prefix + "."):
            return block
    if path.startswith(CORE[0] + "."):
        return CORE[1]
    return None


# BSIM noise parts, listed under a MOSFET's own total as onoise_total.m.PATH.PART
MOS_PARTS = {"1overf", "id", "rs", "rg", "rd", "rbsb", "rbps", "rbpd", "rbpb", "rbdb",
             "igs", "igd", "igb"}


def device_totals(totals):
    """Each device's own integrated output noise, keyed by its path (m.x..., r.x...)."""
    devices = {}
    for name, value in totals.items():
        if name.startswith("onoise_total."):
            device = name[len("onoise_total."):]
            if device.rsplit(".", 1)[-1] in MOS_PARTS:
                continue
        elif name.startswith("onoise_total_"):
            device = name[len("onoise_total_"):]
            if device.endswith(("_thermal", "_1overf", "_shot")):
                continue
        else:
            continue
        devices[device] = value
    return devices


def noise(folder):
    path = folder / "noise_totals.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")
        try:
            totals[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number {match.group(2)!r}")
    if "onoise_total" not in totals:
        raise MeasurementError(f"{path}: no onoise_total")
    thermal = [v for k, v in totals.items() if k.startswith("onoise_total_r.") and k.endswith("_thermal")]
    if not thermal or max(thermal) <= 0:
        raise MeasurementError("no resistor shows thermal noise: the .noise run is not trustworthy")
    per_block = {block: [] for block in [*BLOCKS.values(), CORE[1]]}
    outside = []
    for device, value in device_totals(totals).items():
        block = block_of(device)
        (per_block[block] if block else outside).append(value)
    for block, values in per_block.items():
        if values:
            emit(f"noise_{block}_uvrms", measure.rms_sum(values) * 1e6)
    if outside:
        emit("noise_testbench_uvrms", measure.rms_sum(outside) * 1e6)
    emit("vn_uvrms", totals["onoise_total"] * 1e6)


# START-UP

def startup_settling(path, tolerance):
    """Settling time after the source reaches 1.5 V, and the final value, from one wrdata file."""
    time, (value, ramp, level) = measure.read_columns(path, 3)
    start = measure.supply_reach_time(ramp[0], level[0])
    final = measure.final_value(time, value, 5e-6)
    return start, final, time, value


def startup(folder):
    settles = []
    finals = []
    peaks = []
    for name in ("startup_noload.txt", "startup_load.txt"):
        start, final, time, value = startup_settling(folder / name, 0.01)
        finals.append(final - NOMINAL)
        peaks.append(float(value.max()))
        if abs(final - NOMINAL) > RUNNING_BAND * NOMINAL:
            # never came up: the output has not settled anywhere useful within the record
            print(f"{name}: final output {final:.4f} V is not regulating")
            settles.append(time[-1] - start)
        else:
            settles.append(measure.settle_time(time, value, start, 0.01, final))
    emit("settle_noload_us", settles[0] * 1e6)
    emit("settle_load_us", settles[1] * 1e6)
    emit("vout_final_err_v", measure.worst(finals))
    emit("settle_us", measure.worst(settles) * 1e6)
    emit("peak_v", max(peaks))


def ptat_start(folder):
    time, (current, supply_pin, ramp, level) = measure.read_columns(
        folder / "ptat_start.txt", 4)
    running = measure.read_point(folder / "running.txt")
    if not abs(running) > 0:
        raise MeasurementError("the reference operating point has no PTAT current")
    start = measure.supply_reach_time(ramp[0], level[0])
    final = measure.final_value(time, current, 5e-6)
    branch = abs(measure.final_value(time, supply_pin, 5e-6))
    emit("running_ua", running * 1e6)
    emit("final_ua", final * 1e6)
    if abs(final / running - 1) > PTAT_BAND:
        print(f"final PTAT current {final * 1e6:.4g} uA is not the running {running * 1e6:.4g} uA")
        settle = time[-1] - start
    else:
        settle = measure.settle_time(time, current, start, 0.02, final)
    emit("branch_na", branch * 1e9)
    emit("settle_us", settle * 1e6)


# SUPPLY DIP

def window_mean(time, value, start, end):
    """Mean of the trace between two times."""
    keep = (time >= start) & (time < end)
    if keep.sum() < 2:
        raise MeasurementError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def dip_record(path):
    """Output before the dip, lowest and highest output from the dip on, settling time, and
    the highest vg while the supply sits at the dip's depth."""
    time, (value, dip_start, recovery, back, gate, bottom) = measure.read_columns(path, 6)
    start, low_start, rise, settled = dip_start[0], bottom[0], recovery[0], back[0]
    if not (time[0] + DIP_WINDOW <= start < low_start < rise < settled < time[-1] - DIP_WINDOW):
        raise MeasurementError(f"{path.name}: dip timing {start:.4g}, {low_start:.4g}, {rise:.4g}, "
                               f"{settled:.4g} s does not fit the record of {time[-1]:.4g} s")

    before = window_mean(time, value, start - DIP_WINDOW, start)
    if abs(before - NOMINAL) > RUNNING_BAND * NOMINAL:
        raise MeasurementError(f"{path.name}: output {before:.4f} V before the dip, "
                               "so the rail never regulated")
    after = time >= start
    low = float(value[after].min())
    peak = float(value[after].max())

    # The amplifier is given VG_DELAY after the source reaches the depth to rail vg.
    # A dip too short for that has no vg figure, so a row on vg fails to be measured.
    held = (time >= low_start + VG_DELAY) & (time < rise)
    gate_high = float(gate[held].max()) if held.any() else None

    # Settling counts from the moment the source is back at its level, as the
    # start-up row counts from the source reaching 1.5 V.
    final = measure.final_value(time, value, DIP_WINDOW)
    if abs(final - NOMINAL) > RUNNING_BAND * NOMINAL:
        print(f"{path.name}: final output {final:.4f} V is not regulating")
        settle = time[-1] - settled
    else:
        settle = measure.settle_time(time, value, settled, 0.01, final)
    return before, low, peak, settle, gate_high


def dip(folder):
    before, low, peak, settle, gate_high = dip_record(folder / "dip.txt")
    emit("vout_before_err_v", abs(before - NOMINAL))
    emit("low_v", low)
    emit("peak_v", peak)
    emit("settle_us", settle * 1e6)
    if gate_high is None:
        print(f"no vg figure: the dip is shorter than {VG_DELAY * 1e6:.3g} us at its depth")
    else:
        emit("vg_dip_v", gate_high)


BENCHES = ("stability", "noise", "startup", "ptat_start", "dip")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m nukta_rail.benchpost {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        globals()[argv[1]](run_folder())
    except MeasurementError as error:
        print(f"post-processing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
