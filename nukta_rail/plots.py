"""Datasheet plots from the run folders of the last `signoff run` (schematic netlists)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nukta_rail import measure

RUN = Path("build/signoff/nukta_rail/spec")
OUT = Path("doc")


def trim_curves():
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in ("tt", "slow_cold", "fast_hot"):
        for tag, style in (("untrimmed", ":"), ("trimmed", "-")):
            path = RUN / "trim" / corner / f"{tag}_1.80.txt"
            temperature, (vout,) = measure.read_columns(path, 1)
            axes.plot(temperature, vout, style, label=f"{corner} {tag}")
    axes.axhspan(1.2 * 0.98, 1.2 * 1.02, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vout (V), 1.8 V, no load")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "trim_vout.png")


def loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), dpi=100)
    for corner in ("tt", "slow_cold", "fast_hot"):
        for load in ("0", "2m"):
            folder = RUN / "stability" / f"{corner}_iload_{load}"
            frequency, voltage_run = measure.read_complex_columns(folder / "voltage_run.txt", 2)
            _, current_run = measure.read_complex_columns(folder / "current_run.txt", 2)
            loop = measure.tian_loop_gain(voltage_run, current_run)
            label = f"{corner} {load}A"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=label)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-40, 90)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 30)
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6, ncol=3)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "loop_gain.png")


def startup():
    figure, axes = plt.subplots(figsize=(5.5, 3.0), dpi=100)
    for corner in ("tt", "slow_cold", "fast_hot"):
        folder = RUN / "startup" / f"{corner}_ramp_1u"
        time, (vout, _, _) = measure.read_columns(folder / "startup_load.txt", 3)
        axes.plot(time * 1e6, vout, label=f"{corner}, 2 mA")
    axes.set_xlabel("time (us), 1 us supply ramp")
    axes.set_ylabel("vout (V)")
    axes.set_xlim(0, 40)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


def main():
    try:
        trim_curves()
        loop_gain()
        startup()
    except measure.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
