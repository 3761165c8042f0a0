import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("mismatch/split.toml")
WORK = Path("build/mismatch")
SAMPLES = 8

KIT_MODELS = [
    "sky130A/libs.tech/combined/continuous/models_fet.spice",
    "sky130A/libs.tech/combined/continuous/models_resistors.spice",
    "sky130A/libs.tech/combined/continuous/models_capacitors.spice",
    "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice",
]
SWITCH = re.compile(r"\bmc_mm_switch\b", re.IGNORECASE)
QUIET = "_quiet"

CELLS = ["ptat_gen", "startup", "ctat_gen", "error_amp", "pass_dev", "miller_comp",
         "divider", "ptat_dac", "cout", "line_comp"]
CORE_CELLS = CELLS[:4]
EVERY = "*"


class SplitError(Exception):
    pass


# GROUPS

def block(cell):
    return {cell: EVERY}


def devices(cell, *names):
    return {cell: set(names)}


AMP_GROUPS = {
    "amp_input_pair": devices("error_amp", "XMIN", "XMIP"),
    "amp_tail_bias": devices("error_amp", "XMB", "XMT", "XMS", "XMSU"),
    "amp_diode_loads": devices("error_amp", "XML1", "XML2"),
    "amp_cross_pair": devices("error_amp", "XMX1", "XMX2"),
    "amp_nmos_mirrors": devices("error_amp", "XMN1", "XMN2"),
    "amp_cascodes": devices("error_amp", "XMC1", "XMC2", "XMD"),
    "amp_output_mirror": devices("error_amp", "XMP1", "XMP2"),
    "amp_power_on": devices("error_amp", "XMU1", "XMU2", "XMR", "XMR2", "XMPU", "XCU"),
}

PTAT_GROUPS = {
    "ptat_pair": devices("ptat_gen", "XMP1", "XMP2", "XR3"),
    "ptat_nmos_mirror": devices("ptat_gen", "XMN1", "XMN2", "XRS1", "XRS2"),
    "ptat_output_mirrors": devices("ptat_gen", "XMP3", "XMP4", "XMN3", "XRS3"),
    "ptat_cascodes": devices("ptat_gen", "XMP2C", "XMN1C", "XMP3C", "XMP4C", "XMN3C"),
    "ptat_cascode_bias": devices("ptat_gen", "XMNB", "XMPB", "XMPN", "XMNN", "XMNN2",
                                 "XMNN3", "XMNQ", "XMPQ", "XRSB", "XRSQ"),
}

MILLER_GROUPS = {
    "miller_replica_mirror": devices("miller_comp", "XMND", "XMNM"),
    "miller_zero_pmos": devices("miller_comp", "XMPD", "XMPZ"),
    "miller_switch": devices("miller_comp", "XMPS"),
    "miller_switch_sense": devices("miller_comp", "XMNF", "XMPD2"),
    "miller_passives": devices("miller_comp", "XCC", "XCC2", "XRZ"),
}

PASS_GROUPS = {
    "pass_main": devices("pass_dev", "XMPASS"),
    "pass_replica": devices("pass_dev", "XMREP"),
    "pass_switch_replica": devices("pass_dev", "XMRSW"),
}

GROUPS = {
    "all": {cell: EVERY for cell in CELLS},
    "none": {},
    **{cell: block(cell) for cell in CELLS},
    **AMP_GROUPS,
    **MILLER_GROUPS,
    **PASS_GROUPS,
    **PTAT_GROUPS,
}

# the groups whose sigmas add up to a whole, and that whole
PARTITIONS = {
    "blocks": ("all", list(CELLS)),
    "error_amp groups": ("error_amp", list(AMP_GROUPS)),
    "miller_comp groups": ("miller_comp", list(MILLER_GROUPS)),
    "pass_dev groups": ("pass_dev", list(PASS_GROUPS)),
    "ptat_gen groups": ("ptat_gen", list(PTAT_GROUPS)),
}


# CONDITIONS

@dataclass(frozen=True)
class Condition:
    name: str
    about: str
    folder: str  # run folders of its samples, as signoff names them from corner and parameters
    figures: tuple
    reference: tuple  # the same condition as a plain run of the sign-off configuration
    reference_folder: str


CONDITIONS = [
    Condition("load_dtrim0", "stability, 2 mA, dtrim 0, ptrim 31, tt",
              "stability/tt_dcode_0_iload_2m_pcode_31", ("ugf_mhz", "pm_deg", "gm_db"),
              ("stability", "--corner", "tt", "--at", "iload=2m", "--at", "dcode=0",
               "--at", "pcode=31"),
              "stability/tt_dcode_0.0_iload_2m_pcode_31.0"),
    Condition("noload_dtrim0", "stability, no load, dtrim 0, ptrim 31, tt",
              "stability/tt_dcode_0_iload_0_pcode_31", ("ugf_mhz", "pm_deg", "gm_db"),
              ("stability", "--corner", "tt", "--at", "iload=0", "--at", "dcode=0",
               "--at", "pcode=31"),
              "stability/tt_dcode_0.0_iload_0.0_pcode_31.0"),
]


# QUIET MODELS

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subckt_blocks(text):
    blocks = {}
    name = None
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            if name is not None:
                raise SplitError(f"subcircuit {match.group(1)} starts inside {name}")
            name, lines = match.group(1).lower(), []
        if name is not None:
            lines.append(line)
            if ENDS.match(line):
                blocks[name] = lines
                name = None
    if name is not None:
        raise SplitError(f"subcircuit {name} has no .ends")
    return blocks


def instance_type(line):
    """Subcircuit named on an X line: the last word before the first parameter."""
    if line.lstrip()[:1] not in ("x", "X"):
        return None
    words = re.sub(r"\s*=\s*", "=", line).split()
    for index, word in enumerate(words):
        if "=" in word:
            words = words[:index]
            break
    return words[-1].lower() if len(words) > 2 else None


def quiet_models(kit_texts, device_types):
    """Copies of the kit's device subcircuits, renamed and with the mismatch switch at 0.

    The AGAUSS calls stay in place, multiplied by 0, so that every device that keeps its
    mismatch draws the same numbers as in a run with the switch on everywhere."""
    blocks = {}
    for text in kit_texts:
        blocks.update(subckt_blocks(text))

    wanted, queue = [], [name.lower() for name in device_types]
    while queue:
        name = queue.pop(0)
        if name in wanted:
            continue
        if name not in blocks:
            raise SplitError(f"{name}: no such subcircuit in the kit's model files")
        wanted.append(name)
        queue += [inner for line in blocks[name] if (inner := instance_type(line)) in blocks]

    out = ["* Generated by nukta_rail/mismatch_split.py from the kit's models; do not edit."]
    for name in wanted:
        lines = list(blocks[name])
        lines[0] = SUBCKT.sub(lambda match: match.group(0) + QUIET, lines[0], count=1)
        lines[-1] = re.sub(r"(?i)(\.ends\s+)(\S+)", lambda match: match.group(0) + QUIET, lines[-1])
        for index, line in enumerate(lines[1:-1], 1):
            inner = instance_type(line)
            if inner in wanted:
                lines[index] = rename_type(line, inner)
        out += [SWITCH.sub("0", line) for line in lines] + [""]
    if not any(SWITCH.search(line) for name in wanted for line in blocks[name]):
        raise SplitError("none of the device models carries the mismatch switch")
    return "\n".join(out)


def rename_type(line, device_type):
    pattern = re.compile(rf"(?<=\s){re.escape(device_type)}(?=\s|$)", re.IGNORECASE)
    renamed, count = pattern.subn(device_type + QUIET, line, count=1)
    if count != 1:
        raise SplitError(f"cannot rename {device_type} in: {line}")
    return renamed


# CONFINED NETLISTS

def kit_devices(netlist):
    return {kind for line in netlist.splitlines()
            if (kind := instance_type(line)) and kind.startswith("sky130_fd_pr__")}


def confine(netlist, keep):
    """Quiet every kit device of a leaf netlist except the instances in keep (or EVERY)."""
    out, seen = [], set()
    for line in netlist.splitlines():
        kind = instance_type(line)
        if kind and kind.startswith("sky130_fd_pr__"):
            name = line.split()[0].upper()
            seen.add(name)
            if keep != EVERY and name not in keep:
                line = rename_type(line, kind)
        out.append(line)
    if keep != EVERY and not set(keep) <= seen:
        raise SplitError(f"no such instance: {', '.join(sorted(set(keep) - seen))}")
    return "\n".join(out) + "\n"


def write_group(group, cells_folder, core_netlist, folder):
    """The leaf netlists of one group, and ref_core built from them as make builds its LVS netlist."""
    if group not in GROUPS:
        raise SplitError(f"{group}: no such group")
    selection = GROUPS[group]
    folder.mkdir(parents=True, exist_ok=True)
    leaves = {}
    for cell in CELLS:
        source = cells_folder / f"{cell}.spice"
        if not source.is_file():
            raise SplitError(f"{source}: missing, run make netlists")
        leaves[cell] = confine(source.read_text(), selection.get(cell, set()))
        (folder / f"{cell}.spice").write_text(leaves[cell])

    # the wire loads are left out of ref_core, as in the signoff schematic run
    text = "\n".join([core_netlist.read_text()] + [leaves[cell] for cell in CORE_CELLS])
    core = [line for line in text.splitlines() if not line.lower().startswith("cw")]
    (folder / "ref_core.spice").write_text(
        "* Generated by nukta_rail/mismatch_split.py; do not edit.\n" + "\n".join(core) + "\n")


# READING RUNS

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SEED_LINE = re.compile(r"^\.option seed=(\d+)\s*$", re.MULTILINE)


def read_figures(folder):
    """Figures that one run printed as "name = number", in its deck log and its post log."""
    figures = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise SplitError(f"{folder}: no log, the run did not happen")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise SplitError(f"{log}: {name} is not a number: {text}")
            if not math.isfinite(value):
                raise SplitError(f"{log}: {name} is not finite")
            if name in figures:
                raise SplitError(f"{log}: {name} printed twice")
            figures[name] = value
    return figures


def read_samples(spec_folder, condition, samples):
    """Per-sample figures of one condition, sample n at index n - 1."""
    values = {figure: [] for figure in condition.figures}
    for number in range(1, samples + 1):
        folder = Path(spec_folder) / f"{condition.folder}_sample_{number}"
        deck = folder / "run.sp"
        if not deck.is_file():
            raise SplitError(f"{deck}: missing, the run did not finish")
        seeds = SEED_LINE.findall(deck.read_text())
        if seeds != [str(number)]:
            raise SplitError(f"{deck}: seed {seeds}, expected {number}")
        figures = read_figures(folder)
        for figure in condition.figures:
            if figure not in figures:
                raise SplitError(f"{folder}: no {figure}")
            values[figure].append(figures[figure])
    extra = sorted(Path(spec_folder).glob(f"{condition.folder}_sample_{samples + 1}"))
    if extra:
        raise SplitError(f"{extra[0]}: more samples than {samples}")
    return values


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    low: float
    high: float


def spread(values):
    if len(values) < 2:
        raise SplitError("a spread needs at least two samples")
    return Spread(statistics.fmean(values), statistics.stdev(values), min(values), max(values))


def root_sum_square(sigmas):
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


# TABLE

FIGURE_NAMES = {"pm_deg": "phase margin (deg)", "gm_db": "gain margin (dB)",
                "ugf_mhz": "UGF (MHz)"}


def table(results, groups):
    """Markdown tables, one per condition and figure, from results[group][condition][figure]."""
    lines = []
    for condition in CONDITIONS:
        for figure in condition.figures:
            lines += [f"#### {condition.about}: {FIGURE_NAMES[figure]}", "",
                      "| mismatch on | mean | sigma | min | max |", "|---|---|---|---|---|"]
            spreads = {}
            for group in groups:
                spreads[group] = spread(results[group][condition.name][figure])
                item = spreads[group]
                lines.append(f"| {group} | {item.mean:.2f} | {item.sigma:.3f} | "
                             f"{item.low:.2f} | {item.high:.2f} |")
            for name, (whole, parts) in PARTITIONS.items():
                if whole in spreads and all(part in spreads for part in parts):
                    total = root_sum_square(spreads[part].sigma for part in parts)
                    lines.append(f"| root sum of squares, {name} | | {total:.3f} | | |")
            lines.append("")
    return "\n".join(lines)


# CHECKS

def check_mechanism(results, references):
    """Confined to nothing, every sample must equal every other; confined to everything,
    every sample must equal the same sample of the plain sign-off run."""
    lines = []
    for condition in CONDITIONS:
        for figure in condition.figures:
            quiet = results["none"][condition.name][figure]
            if max(quiet) != min(quiet):
                raise SplitError(f"{condition.name} {figure}: mismatch on nothing still spreads "
                                 f"from {min(quiet)} to {max(quiet)}")
            confined = results["all"][condition.name][figure]
            plain = references[condition.name][figure]
            difference = max(abs(a - b) for a, b in zip(confined, plain))
            if difference > 1e-9 * max(abs(value) for value in plain):
                raise SplitError(f"{condition.name} {figure}: mismatch on everything differs "
                                 f"from the plain run by up to {difference:g}")
            lines.append(f"| {condition.about} | {figure} | {quiet[0]:.3f} | "
                         f"{spread(plain).sigma:.3f} | {spread(confined).sigma:.3f} |")
    return ["| condition | figure | on nothing, every sample | plain run sigma | "
            "on everything sigma |", "|---|---|---|---|---|"] + lines


# SPREAD OF A PLAIN RUN

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


def case_spreads(bench_folder, figures):
    """Nominal value and spread of each figure, for every case that a signoff sim run of one
    bench left in bench_folder (the case's folder and its _sample_N folders). A run whose
    rows all have samples leaves no nominal folder, and its nominal is None."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise SplitError(f"{bench_folder}: missing, the run did not happen")
    cases = {}
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if match:
            cases.setdefault(match.group(1), []).append(int(match.group(2)))
    if not cases:
        raise SplitError(f"{bench_folder}: no mismatch samples")

    out = {}
    for case, numbers in sorted(cases.items()):
        nominal = read_figures(bench_folder / case) if (bench_folder / case).exists() else None
        values = {figure: [] for figure in figures}
        for number in sorted(numbers):
            folder = bench_folder / f"{case}_sample_{number}"
            sample = read_figures(folder)
            for figure in figures:
                if figure not in sample:
                    raise SplitError(f"{folder}: no {figure}")
                values[figure].append(sample[figure])
        for figure in figures:
            if nominal is not None and figure not in nominal:
                raise SplitError(f"{bench_folder / case}: no {figure}")
        out[case] = {figure: (nominal and nominal[figure], spread(values[figure]), len(numbers))
                     for figure in figures}
    return out


def spread_table(spreads):
    lines = ["| case | figure | samples | nominal | mean | sigma | min | mean - 3 sigma |",
             "|---|---|---|---|---|---|---|---|"]
    for case, figures in spreads.items():
        for figure, (nominal, item, count) in figures.items():
            nominal = "not run" if nominal is None else f"{nominal:.2f}"
            lines.append(f"| {case} | {figure} | {count} | {nominal} | {item.mean:.2f} | "
                         f"{item.sigma:.2f} | {item.low:.2f} | {item.mean - 3 * item.sigma:.2f} |")
    return "\n".join(lines)


# RUNNING

def signoff_sim(arguments, out):
    command = ["signoff", "sim", *arguments, "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log = out.parent / f"{out.name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SplitError(f"signoff sim failed, see {log}")
    return " ".join(command)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop margins with mismatch confined to "
                                     "one block or device group")
    parser.add_argument("groups", nargs="*", default=list(GROUPS), help="default: every group")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--table", type=Path, default=WORK / "table.md")
    parser.add_argument("--no-run", action="store_true", help="read the runs already made")
    parser.add_argument("--spread", type=Path, nargs="+", metavar="FOLDER",
                        help="only tabulate the spread of plain runs, one bench folder each")
    parser.add_argument("--figures", default="pm_deg,gm_db,ugf_mhz")
    arguments = parser.parse_args(argv)
    if arguments.spread:
        figures = arguments.figures.split(",")
        for folder in arguments.spread:
            print(f"{folder}\n\n{spread_table(case_spreads(folder, figures))}\n")
        return
    unknown = [group for group in arguments.groups if group not in GROUPS]
    if unknown:
        raise SplitError(f"no such group: {', '.join(unknown)}")

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SplitError("PDK_ROOT is not set")
    cells = Path("build/cells")
    netlists = [(cells / f"{cell}.spice") for cell in CELLS]
    for path in netlists:
        if not path.is_file():
            raise SplitError(f"{path}: missing, run make netlists")
    used = set().union(*(kit_devices(path.read_text()) for path in netlists))
    kit = [(Path(pdk) / name).read_text() for name in KIT_MODELS]
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "quiet_models.spice").write_text(quiet_models(kit, sorted(used)))
    (WORK / "runs").mkdir(exist_ok=True)
    (WORK / "reference").mkdir(exist_ok=True)

    commands = []
    results = {}
    for group in arguments.groups:
        out = WORK / "runs" / group
        if not arguments.no_run:
            write_group(group, cells, Path("netlist/ref_core.spice"), WORK / "groups" / group)
            commands.append(signoff_sim([str(CONFIG), "stability", "--schematic",
                                         "-D", f"group={group}", "-j", str(arguments.jobs)], out))
        results[group] = {condition.name: read_samples(out / "spec", condition, SAMPLES)
                          for condition in CONDITIONS}

    text = []
    if {"all", "none"} <= set(arguments.groups):
        references = {}
        for condition in CONDITIONS:
            out = WORK / "reference" / condition.name
            if not arguments.no_run:
                commands.append(signoff_sim(["signoff/nukta_rail.toml", *condition.reference,
                                             "--schematic", "--samples", str(SAMPLES),
                                             "-j", str(arguments.jobs)], out))
            plain = Condition(condition.name, condition.about, condition.reference_folder,
                              condition.figures, (), "")
            references[condition.name] = read_samples(out / "spec", plain, SAMPLES)
        text += ["#### Check of the confinement", "", *check_mechanism(results, references), ""]
    else:
        text += ["The groups all and none were not both run, so the confinement is not checked.", ""]

    text.append(table(results, arguments.groups))
    if commands:
        text += ["Commands:", "", *[f"    {command}" for command in commands], ""]
    arguments.table.write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"mismatch_split: {error}")
