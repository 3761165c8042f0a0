"""Trim yield of model parts drawn with the spreads that the block testbenches show under mismatch.

Usage: python3 -m nukta_rail.yield_run RUN_FOLDER [RUN_FOLDER ...] --samples N --parts M --out FILE

Each RUN_FOLDER is the folder of one corner from `signoff sim signoff/nukta_rail.toml model`,
which holds that corner's sign-off header and netlist. The block testbenches of the model are
run again there with mismatch on, once for each sample seed, and each sample is fitted to its
own set of model parameters. Parts are then drawn as the nominal parameters plus Gaussian
combinations of the sample deviations, so that they keep the spreads and the correlations
between blocks that the samples show, and every part is trimmed by nukta_rail.trim.
"""

import argparse
import datetime
import dataclasses
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from nukta_rail import model, model_bench, trim
from nukta_rail.design import DESIGN
from nukta_rail.measure import MeasurementError

SUPPLIES = (1.5, 1.8, 1.98)
SWEEP = np.arange(-40.0, 125.5, 5.0)
SEED = 20261224
SAMPLE_SEED_BASE = 1000     # seeds of the block samples, clear of the sign-off's own
LIMITS = (2.0, 1.0)         # %, shares of parts inside these are recorded


# PARAMETER VECTORS

def flatten(parameters):
    """Every number of a Parameters set, in a fixed order."""
    leaves = []

    def walk(value):
        if dataclasses.is_dataclass(value):
            for field in dataclasses.fields(value):
                walk(getattr(value, field.name))
        elif isinstance(value, (tuple, list)):
            for item in value:
                walk(item)
        else:
            leaves.append(np.atleast_1d(np.asarray(value, dtype=float)).ravel())

    walk(parameters)
    return np.concatenate(leaves)


def unflatten(template, vector):
    """A Parameters set shaped like template, filled from vector."""
    position = 0

    def build(value):
        nonlocal position
        if dataclasses.is_dataclass(value):
            return dataclasses.replace(value, **{f.name: build(getattr(value, f.name))
                                                 for f in dataclasses.fields(value)})
        if isinstance(value, (tuple, list)):
            return type(value)(build(item) for item in value)
        array = np.asarray(value, dtype=float)
        size = max(array.size, 1)
        chunk = vector[position:position + size]
        if chunk.size != size:
            raise model.ModelError(f"parameter vector ends before the template, at {position}")
        position += size
        if np.ndim(value) == 0:
            return float(chunk[0])
        return chunk.reshape(array.shape).copy()

    built = build(template)
    if position != vector.size:
        raise model.ModelError(f"parameter vector has {vector.size} numbers, the template {position}")
    return built


def draw(nominal, samples, count, generator):
    """Parameter vectors of count parts: nominal plus Gaussian weights on the centred samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] != nominal.size:
        raise model.ModelError("need at least two sample vectors of the nominal's length")
    deviations = (samples - samples.mean(axis=0)) / np.sqrt(samples.shape[0] - 1)
    weights = generator.standard_normal((count, samples.shape[0]))
    return nominal + weights @ deviations


# PARTS

def trimmed_error(parameters):
    """Codes and the worst |Vout - 1.2 V| in percent over the sweep and the three supplies."""
    part = model.Model(parameters)
    dtrim, ptrim = trim.trim(DESIGN, part.read)
    errors = np.concatenate([(part.vout(SWEEP, supply, dtrim, ptrim) - trim.TARGET) / trim.TARGET * 100
                             for supply in SUPPLIES])
    if errors.size != SWEEP.size * len(SUPPLIES) or not np.all(np.isfinite(errors)):
        raise model.ModelError("the part's sweep is not finite")
    signed = float(errors[np.argmax(np.abs(errors))])
    return dtrim, ptrim, signed


def _part(job):
    template, vector = job
    try:
        return trimmed_error(unflatten(template, vector))
    except (model.ModelError, trim.TrimError):
        return None


# BLOCK RUNS

def sample_header(header_text, seed):
    """The corner's header with mismatch on and its own seed."""
    text, count = re.subn(r"^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", header_text,
                          flags=re.MULTILINE)
    text, seeds = re.subn(r"^\.option seed=.*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if count != 1 or seeds != 1:
        raise MeasurementError("header has no MC_MM_SWITCH or seed line to set")
    return text


def block_parameters(folder, header, netlist, mode=0):
    folder.mkdir(parents=True, exist_ok=True)
    runs = [model_bench.core_runs(folder, header, netlist, supply, mode) for supply in SUPPLIES]
    divider = model_bench.divider_run(folder, header, netlist, 1.8)
    return model.fit([r[0] for r in runs], [r[1] for r in runs], divider)


def _sample(job):
    run, seed, out, mode = job
    run = run.resolve()
    folder = (out / f"{run.name}_lcen_{mode}_seed_{seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads the kit's settings from .spiceinit in its working folder
    settings = run.parents[2] / "spice" / ".spiceinit"
    if not settings.is_file():
        raise MeasurementError(f"{settings}: the sign-off's .spiceinit is missing")
    (folder / ".spiceinit").write_text(settings.read_text())
    header = folder / "header.spice"
    if seed is None:
        header.write_text((run / "header.spice").read_text())
    else:
        header.write_text(sample_header((run / "header.spice").read_text(), seed))
    return block_parameters(folder, str(header), str(run / "cells.spice"), mode)


def corner_name(run):
    line = (run / "header.spice").read_text().splitlines()[0]
    if not line.startswith("*"):
        raise MeasurementError(f"{run}: header does not name its corner")
    return line[1:].strip().split()[0]


# REPORT

def summary(results, limits=LIMITS):
    """Share inside each limit, worst error and percentiles, from (dtrim, ptrim, signed) parts."""
    done = [r for r in results if r is not None]
    if not done:
        raise MeasurementError("no part could be trimmed")
    errors = np.abs(np.array([r[2] for r in done]))
    return {
        "parts": len(results),
        "failed": len(results) - len(done),
        "inside": {limit: float(np.mean(errors <= limit)) * len(done) / len(results) for limit in limits},
        "worst": float(errors.max()),
        "p50": float(np.percentile(errors, 50)),
        "p99": float(np.percentile(errors, 99)),
        "dtrim": np.bincount([r[0] for r in done], minlength=32),
        "ptrim": np.bincount([r[1] for r in done], minlength=32),
        "histogram": np.histogram([r[2] for r in done], bins=np.arange(-3.0, 3.01, 0.25))[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nukta_rail.yield_run")
    parser.add_argument("runs", nargs="+", type=Path)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=Path("build/yield"))
    parser.add_argument("--out", type=Path, default=Path("doc/data/yield.csv"))
    parser.add_argument("--report", type=Path, default=Path("doc/yield.md"))
    parser.add_argument("--modes", type=int, nargs="+", choices=(0, 1), default=[0, 1],
                        help="lcen levels; each part is trimmed in the mode it runs in")
    args = parser.parse_args(argv)

    for run in args.runs:
        if not (run / "header.spice").is_file() or not (run / "cells.spice").is_file():
            raise MeasurementError(f"{run}: no header.spice and cells.spice of a model run")
    rows = []
    for mode in args.modes:
        for run in args.runs:
            corner = corner_name(run)
            seeds = [None] + [SAMPLE_SEED_BASE + s for s in range(1, args.samples + 1)]
            with ProcessPoolExecutor(args.jobs) as pool:
                fitted = list(pool.map(_sample, [(run, seed, args.work, mode) for seed in seeds]))
            nominal, samples = fitted[0], fitted[1:]
            vectors = draw(flatten(nominal), [flatten(p) for p in samples], args.parts,
                           np.random.default_rng(SEED))
            with ProcessPoolExecutor(args.jobs) as pool:
                results = list(pool.map(_part, [(nominal, v) for v in vectors], chunksize=200))
            rows.append((mode, corner, summary(results)))
            print(f"lcen {mode}, {corner}: {rows[-1][2]['inside']}, worst {rows[-1][2]['worst']:.3f} %",
                  flush=True)

    command = write(args.out, rows, args)
    report(args.report, rows, command, args)
    return 0


def write(path, rows, args):
    path.parent.mkdir(parents=True, exist_ok=True)
    command = "python3 -m nukta_rail.yield_run " + " ".join(
        [str(r) for r in args.runs] + [f"--samples {args.samples}", f"--parts {args.parts}",
                                       "--modes " + " ".join(map(str, args.modes))])
    lines = [f"# made by {command}",
             f"# on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
             "# model parts trimmed by nukta_rail.trim, error over -40 to 125 C in 5 C steps at 1.5, 1.8 and 1.98 V, no load",
             "lcen,corner,parts,failed,inside_2pct,inside_1pct,worst_pct,median_pct,p99_pct,"
             "dtrim_histogram,ptrim_histogram,error_histogram_-3_to_3_by_0.25"]
    for mode, corner, s in rows:
        lines.append(",".join([
            str(mode), corner, str(s["parts"]), str(s["failed"]), f"{s['inside'][2.0]:.4f}", f"{s['inside'][1.0]:.4f}",
            f"{s['worst']:.4f}", f"{s['p50']:.4f}", f"{s['p99']:.4f}",
            " ".join(map(str, s["dtrim"])), " ".join(map(str, s["ptrim"])),
            " ".join(map(str, s["histogram"]))]))
    path.write_text("\n".join(lines) + "\n")
    return command


def report(path, rows, command, args):
    lines = ["# Trim yield of the model", "",
             f"Made by the second step of `make yield` ({command}) on "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC. The figures come from "
             "the model, not from transistors.", "",
             f"At each corner the model's block testbenches ran on the extracted core and the "
             f"schematic blocks at the nominal point and for {args.samples} mismatch samples "
             f"(seeds {SAMPLE_SEED_BASE + 1} to {SAMPLE_SEED_BASE + args.samples}), at 1.5, 1.8 and 1.98 V, and each "
             "run was fitted to its own model parameters. Each of the "
             f"{args.parts} parts of a corner is the nominal parameter set plus Gaussian weights on the "
             "centred sample sets, so the parts keep the spreads and the correlations between "
             "blocks that the samples show. Every part is trimmed by nukta_rail.trim and its "
             "error is the largest |Vout - 1.2 V| from -40 to 125 C in 5 C steps at the three "
             "supplies with no load. With only a few samples a corner, the spread itself is "
             "uncertain by roughly 1/sqrt(2N), about 30 % at N = 6. Parts with lcen high "
             "have their block runs, their trim and their sweep with the compensation branch on.", "",
             "| lcen | corner | parts | not trimmed | inside ±2 % | inside ±1 % | median | 99th percentile | worst |",
             "|---|---|---|---|---|---|---|---|---|"]
    for mode, corner, s in rows:
        lines.append(f"| {'high' if mode else 'low'} | {corner} | {s['parts']} | {s['failed']} | {s['inside'][2.0] * 100:.2f} % | "
                     f"{s['inside'][1.0] * 100:.2f} % | {s['p50']:.3f} % | {s['p99']:.3f} % | "
                     f"{s['worst']:.3f} % |")
    lines += ["", "Codes chosen (code: parts), by mode and corner:", ""]
    for mode, corner, s in rows:
        for name in ("dtrim", "ptrim"):
            used = ", ".join(f"{code}: {count}" for code, count in enumerate(s[name]) if count)
            lines.append(f"- lcen {'high' if mode else 'low'}, {corner} {name}: {used}")
    lines += ["", "The signed error histograms (bins of 0.25 % from -3 to 3 %) are in doc/data/yield.csv."]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, model.ModelError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
