#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent

# DESIGN CONSTANTS
VCTAT = 0.3954             # V, ctat_gen at tt 27 C
ISINK = 26e-6              # A, ptat_dac at code 16
P_TARGET = 0.52            # V, PTAT term R2*Isink
A_TARGET = 0.53024         # V, CTAT term at k = 1, so that code 0 sits at fb_force
VOUT_NOMINAL = 1.2
STEP = 0.0078              # output step per code
CODES = 32
BOTTOM_UNITS = 64          # equal strips below the lowest tap
TOP_UNITS = 41             # equal strips in R2

# RESISTOR MODEL (sky130_fd_pr__res_high_po, tt, 27 C)
# Each strip carries a head resistance with no temperature coefficient, so ratios do not
# follow lengths exactly. Every strip, R2 included, is kept short and alike so that the
# head share is about the same along the string and the ratios hold over temperature.
WIDTH = 2.85               # um, one width for every strip
RES_MODEL = "res_high_po_2p85"
RSH_BODY = 325.0
RSH_HEAD = 345.8312
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0
TEMP = 27.0
L_GRID = 0.01

# FEED-FORWARD
FEEDFORWARD_SIDE = 31.5    # um, cap_mim_m3_1 from vout to fb_sense

# SWITCHES AND BUFFERS
SWITCH_L = 0.42
SWITCH_W = {1: 0.7, 2: 1, 3: 1.5, 4: 2, 5: 3}  # um by level, leaves first
INV_N = (0.42, 0.15)
INV_P = (1, 0.35)


def strip_ohms(length):
    """Resistance of one res_high_po strip as the kit model computes it."""
    weff = WIDTH - 0.001
    head = RSH_HEAD / (weff + 0.1558)
    dt = TEMP - TNOM
    body = RSH_BODY * (length + 0.247) / weff * (1 + TC1 * dt + TC2 * dt * dt)
    return head + body


def strip_length(ohms):
    weff = WIDTH - 0.001
    head = RSH_HEAD / (weff + 0.1558)
    dt = TEMP - TNOM
    scale = RSH_BODY / weff * (1 + TC1 * dt + TC2 * dt * dt)
    length = (ohms - head) / scale - 0.247
    return round(round(length / L_GRID) * L_GRID, 2)


def vout_target(code):
    return VOUT_NOMINAL * (1 + STEP * (code - 16))


def design():
    r2_target = P_TARGET / ISINK
    r1_target = r2_target / (A_TARGET / VCTAT - 1)
    k_target = [A_TARGET / (vout_target(c) - P_TARGET) for c in range(CODES)]
    k_target[0] = 1.0  # tap 0 is fb_force itself

    # tap strips, from fb_force down
    tap_lengths = [strip_length(r1_target * (k_target[c - 1] - k_target[c]))
                   for c in range(1, CODES)]
    bottom_length = strip_length(r1_target * k_target[-1] / BOTTOM_UNITS)
    top_length = strip_length(r2_target / TOP_UNITS)

    # what the model gives for those lengths
    tap_ohms = [strip_ohms(length) for length in tap_lengths]
    bottom_ohms = BOTTOM_UNITS * strip_ohms(bottom_length)
    r1 = bottom_ohms + sum(tap_ohms)
    r2 = TOP_UNITS * strip_ohms(top_length)
    k = []
    below = r1
    for c in range(CODES):
        if c:
            below -= tap_ohms[c - 1]
        k.append(below / r1)
    return {
        "tap_lengths": tap_lengths, "bottom_length": bottom_length,
        "top_length": top_length, "r1": r1, "r2": r2, "k": k,
        "a": VCTAT * (1 + r2 / r1), "p": r2 * ISINK,
    }


# XSCHEM TEXT
MOS_AREAS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n")


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, body, x, y, size=0.3):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net, index):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def resistor(self, name, x, y, length, top, bottom, body, note):
        self.lines.append(
            f"C {{sky130_fd_pr/{RES_MODEL}.sym}} {x} {y} 0 0 "
            f"{{name={name}\nL={length:.2f}\nmodel={RES_MODEL}\nspiceprefix=X\nmult=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.label(x - 20, y, body)
        self.text(note, x + 40, y - 10, 0.2)

    def mos(self, symbol, model, name, x, y, w, l, d, g, s, b, note):
        self.lines.append(
            f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 "
            f"{{name={name}\nW={w}\nL={l}\nnf=1\nmult=1\n{MOS_AREAS}model={model}\nspiceprefix=X\n}}")
        pmos = symbol.startswith("pfet")
        self.label(x + 20, y + 30 if pmos else y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y - 30 if pmos else y + 30, s)
        self.label(x + 20, y, b)
        self.text(note, x + 60, y - 10, 0.2)

    def mim(self, name, x, y, side, top, bottom, note):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name}\nmodel=cap_mim_m3_1\nW={side}\nL={side}\nMF=1\nspiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(note, x + 40, y - 10, 0.2)

    def wire_load(self, name, x, y, net, farads):
        self.lines.append(
            f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={farads}\nfootprint=1206\ndevice=\"ceramic capacitor\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text("wire load estimate", x + 20, y - 10, 0.2)

    def write(self, path):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        path.write_text("\n".join(head + self.lines) + "\n")


def tap_net(code):
    return "fb_force" if code == 0 else f"tap{code}"


def schematic(d):
    sheet = Sheet()
    sheet.text("Generated by cells/divider.py, do not edit by hand", 0, -400, 0.5)

    # PORTS
    ports = [("iopin", "vout"), ("iopin", "vss"), ("iopin", "vdd"), ("iopin", "fb_force"),
             ("opin", "fb_sense")] + [("ipin", f"dtrim{bit}") for bit in range(4, -1, -1)]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, -400, -300 + 40 * index, net, index + 1)

    # R2 STRING
    x, y = 0, 0
    for unit in range(TOP_UNITS):
        top = "vout" if unit == 0 else f"r2_{unit}"
        bottom = "fb_force" if unit == TOP_UNITS - 1 else f"r2_{unit + 1}"
        sheet.resistor(f"R2_{unit}", x, y, d["top_length"], top, bottom, "vss",
                       "R2 strip, same geometry as the R1 strips to track the head share")
        y += 100

    # R1 TAP STRIPS
    x, y = 400, 0
    for code in range(1, CODES):
        sheet.resistor(f"RT{code}", x, y, d["tap_lengths"][code - 1], tap_net(code - 1),
                       tap_net(code), "vss", f"L sets k of code {code}")
        sheet.wire_load(f"CwT{code}", x + 250, y, tap_net(code), "2f")
        y += 100

    # R1 BOTTOM STRIPS
    x, y = 800, 0
    for unit in range(BOTTOM_UNITS):
        top = tap_net(CODES - 1) if unit == 0 else f"r1_{unit}"
        bottom = "vss" if unit == BOTTOM_UNITS - 1 else f"r1_{unit + 1}"
        sheet.resistor(f"R1_{unit}", x, y, d["bottom_length"], top, bottom, "vss",
                       "R1 strip below the taps")
        y += 100

    # TRIM BUFFERS
    x, y = 1300, -300
    for bit in range(5):
        sheet.mos("pfet_01v8_lvt", "pfet_01v8_lvt", f"MPA{bit}", x, y, *INV_P,
                  f"trim{bit}_n", f"dtrim{bit}", "vdd", "vdd", "static buffer, LVT for 1.5 V cold")
        sheet.mos("nfet_01v8", "nfet_01v8", f"MNA{bit}", x, y + 100, *INV_N,
                  f"trim{bit}_n", f"dtrim{bit}", "vss", "vss", "static buffer, minimum size")
        sheet.mos("pfet_01v8_lvt", "pfet_01v8_lvt", f"MPB{bit}", x + 400, y, *INV_P,
                  f"trim{bit}", f"trim{bit}_n", "vdd", "vdd", "static buffer, LVT for 1.5 V cold")
        sheet.mos("nfet_01v8", "nfet_01v8", f"MNB{bit}", x + 400, y + 100, *INV_N,
                  f"trim{bit}", f"trim{bit}_n", "vss", "vss", "static buffer, minimum size")
        sheet.wire_load(f"CwG{bit}", x + 800, y, f"trim{bit}", "10f")
        sheet.wire_load(f"CwGN{bit}", x + 800, y + 100, f"trim{bit}_n", "10f")
        y += 300

    # SWITCH TREE
    loads = {1: "2f", 2: "3f", 3: "4f", 4: "6f", 5: "10f"}
    children = [tap_net(code) for code in range(CODES)]
    x = 2500
    for level in range(1, 6):
        note = (f"W/L {SWITCH_W[level]}/{SWITCH_L} LVT: narrow leaves, wider near fb_sense, "
                "for the least tree capacitance per ohm")
        parents = []
        y = 0
        for index in range(len(children) // 2):
            parent = "fb_sense" if level == 5 else f"sel{level}_{index}"
            for side, gate in ((0, f"trim{level - 1}_n"), (1, f"trim{level - 1}")):
                sheet.mos("nfet_01v8_lvt", "nfet_01v8_lvt", f"MS{level}_{2 * index + side}",
                          x, y, SWITCH_W[level], SWITCH_L, children[2 * index + side], gate,
                          parent, "vss", note)
                y += 100
            sheet.wire_load(f"Cw{level}_{index}", x + 300, y - 150, parent, loads[level])
            parents.append(parent)
        children = parents
        x += 600

    # FEED-FORWARD CAPACITOR
    # Bypasses R2 and the tree above the unity-gain frequency, which lifts the
    # no-load phase margin. The bottom plate sits on vout, the low-impedance side.
    sheet.mim("CFF", x, 0, FEEDFORWARD_SIDE, "fb_sense", "vout",
              f"{FEEDFORWARD_SIDE} um square, about 2 pF: phase lead at no load, more lowers the 2 mA gain margin")
    return sheet


def table_module(d):
    k_text = ",\n".join(f"    {value:.6f}" for value in d["k"])
    return (
        "# Generated by cells/divider.py from the kit resistor model (tt, 27 C). Do not edit.\n"
        "\n"
        f"A = {d['a']:.6f}  # V, CTAT term at k = 1\n"
        f"P = {d['p']:.6f}  # V, PTAT term R2*Isink at code 16 of ptat_dac\n"
        f"R1 = {d['r1']:.1f}  # ohm\n"
        f"R2 = {d['r2']:.1f}  # ohm\n"
        f"VCTAT = {VCTAT}  # V\n"
        f"ISINK = {ISINK}  # A\n"
        "\n"
        "# tap fraction of R1 from vss, by dtrim code\n"
        f"K = (\n{k_text},\n)\n")


def update_bench(d):
    bench = ROOT / "benches/blocks/divider.sp"
    if not bench.exists():
        return
    line = "compose ktable values " + " ".join(f"{value:.6f}" for value in d["k"])
    text = bench.read_text()
    text, count = re.subn(r"^compose ktable values .*$", line, text, flags=re.M)
    if count != 1:
        raise SystemExit("benches/blocks/divider.sp has no single ktable line")
    bench.write_text(text)


def make_symbol():
    # xschem rewrites the schematic it makes a symbol from, so it works on a copy and only
    # the symbol comes back.
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        copy = pathlib.Path(folder) / "divider.sch"
        shutil.copy(ROOT / "cells/divider.sch", copy)
        subprocess.run(["xschem", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
                        "--command", "xschem make_symbol; exit", str(copy)],
                       check=True, capture_output=True)
        shutil.copy(copy.with_suffix(".sym"), ROOT / "cells/divider.sym")


def main():
    d = design()
    schematic(d).write(ROOT / "cells/divider.sch")
    make_symbol()
    (ROOT / "nukta_rail/divider_table.py").write_text(table_module(d))
    update_bench(d)
    print(f"R1 {d['r1']:.1f}  R2 {d['r2']:.1f}  A {d['a']:.5f}  P {d['p']:.5f}")
    print(f"k {d['k'][0]:.5f} .. {d['k'][-1]:.5f}, code 16 {d['k'][16]:.5f}")
    print(f"strips: taps {min(d['tap_lengths'])}..{max(d['tap_lengths'])} um, "
          f"bottom {d['bottom_length']} um, R2 {d['top_length']} um")


if __name__ == "__main__":
    main()
