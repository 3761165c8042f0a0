# nukta-rail

nukta-rail is a trimmed 1.2 V low-dropout voltage source on SKY130 for an always-on
domain. One macro is both the reference and the regulator, so the rail needs no separate
bandgap and LDO to settle and agree. It runs from 1.5 to 1.98 V, drives 0 to 5 mA into
100 pF of on-chip capacitance and is trimmed by two static 5-bit codes. Figures at 10 mA
are given as stretch figures only.

The error amplifier compares a CTAT voltage from a current-driven NMOS generator with a tap
of the output divider, and an NMOS mirror draws a PTAT current out of the top of the lower
resistor. There is no high-impedance reference node. The output is

    Vout = (1 + R2/R1) · Vctat / k + R2 · Isink

where k is the tap that dtrim selects and Isink is set by ptrim. The technique follows
H. Aminzadeh, M. R. Nabavi and W. A. Serdijn, "Low-Dropout Voltage Source: An Alternative
Approach for Low-Dropout Voltage Regulators", IEEE TCAS-II, 2014, sections II and III.

## Block diagram

```
        vdd ──┬──────────┬──────────────┬────────────────────────┐
              │          │              │                        │
        ┌─────┴───┐ ┌────┴─────┐  iamp ┌┴────────────┐  vg  ┌─────┴──────┐
        │ startup ├─┤ ptat_gen ├──────►│ error_amp   ├─────►│ pass_dev   │
        └─────────┘ └──┬────┬──┘       │ inn    inp  │  ┌──►│ pfet_01v8  │
                 ictat │    │ idac     └──▲──────▲───┘  │   └─────┬──────┘
                 ┌─────▼──┐ │      vctat  │      │      │ miller  │ vout ──► load
                 │ctat_gen├─┼─────────────┘      │      └─comp────┤
                 └────────┘ │           fb_sense │                ├── cout 100 pF
                       ┌────▼─────┐  isink  ┌────┴──────────┐     │
                       │ ptat_dac ├────────►│ divider       │◄────┘
                       │ ptrim    │fb_force │ R2, R1, taps  │
                       └──────────┘         │ dtrim tree    │
                                            └───────────────┘
```

The reference core (ref_core) is ptat_gen, startup, ctat_gen and error_amp.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.5 to 1.98 V |
| vss | supply | ground |
| vout | output | 1.2 V, 0 to 5 mA, 100 pF on chip |
| dtrim4..dtrim0 | input | absolute code, static CMOS levels, 16 is mid-scale |
| ptrim4..ptrim0 | input | slope code, static CMOS levels, 16 is mid-scale |

## Results

The figures below come from one whole `signoff run --release signoff/nukta_rail.toml` of
2026-12-24 on commit 40c64c5 (11 min 31 s on 8 cores), which ends SIGNOFF PASS
(doc/release.md). The same run is recorded in doc/data and gives the datasheet
(doc/datasheet.md). The reference core is simulated as its extracted layout (capacitance
only) in every testbench, and the pass device, divider, DAC and capacitors as schematics
with estimated wire loads. Only the model row compares the model with the transistors.
Each figure is the worst over the corners tt (1.8 V, 27 °C), slow_cold (ss, 1.5 V,
-40 °C) and fast_hot (ff, 1.98 V, 125 °C). The trimmed error is also the worst over 30
mismatch samples at each corner, and the PTAT start-up over 10.

| row | limit | worst | where |
|---|---|---|---|
| output error after trim, -40 to 125 °C, 1.5 to 1.98 V, no load | ±2 % | 1.52 % | slow_cold, sample 22 |
| output error before trim, same sweep (reported) | | 2.11 % | tt |
| output error at mid-scale codes, tt (design centre) | 2 % | 0.04 % | tt |
| output error at mid-scale codes, every corner at -40 and 125 °C | 10 % | 2.11 % | tt, 125 °C |
| line regulation, 1.5 to 1.98 V, 2 mA | 1 %/V | 0.32 %/V | slow_cold |
| supply rejection at 100 kHz, 2 mA, 1.5 V | 20 dB | 20.7 dB | slow_cold |
| phase margin, 0 and 2 mA, 100 pF | 45° | 52.4° | tt, 0 mA |
| gain margin, 0 and 2 mA, 100 pF | 10 dB | 13.1 dB | tt, 2 mA |
| start-up after 1 µs and 1 ms ramps, to 1 % | 30 µs | 15.5 µs | slow_cold, 1 µs |
| PTAT generator start-up, to 2 % | 30 µs | 13.6 µs | slow_cold, 1 µs, sample 9 |
| start-up branch current once running | 200 nA | 133 nA | fast_hot |
| output noise, 0.1 to 10 kHz, 2 mA (.noise) | 150 µVrms | 84 µVrms | fast_hot |
| quiescent current, 1.8 V, 27 °C, no load | 80 µA | 68.2 µA | ff process |
| box temperature coefficient after trim, tt (stretch) | 100 ppm/°C | 84.5 ppm/°C | tt |
| undershoot, 0.1 to 2 mA in 1 µs (stretch) | 150 mV | 42 mV | fast_hot |
| model against transistors after trim, -40 to 125 °C | 3 mV | 0.67 mV | fast_hot |

Our own rows in the same run:

| row | limit | worst | where |
|---|---|---|---|
| peak output during start-up, both ramps, 0 and 2 mA | 1.26 V | 1.208 V | slow_cold, 1 ms |
| phase margin at dtrim 0 and ptrim 31, 0 and 2 mA | 45° | 46.1° | tt, 0 mA |
| phase margin at dtrim 31 and ptrim 0, 0 and 2 mA | 45° | 56.1° | tt, 0 mA |
| gain margin at dtrim 0 and ptrim 31, 0 and 2 mA | 10 dB | 13.0 dB | tt, 2 mA |
| gain margin at dtrim 31 and ptrim 0, 0 and 2 mA | 10 dB | 13.1 dB | tt, 2 mA |

Extraction costs the loop about 6° of phase margin at no load (52.0° on the schematic at
dtrim 0 and tt, 46.1° extracted) and the supply rejection 1.7 dB at slow_cold (22.4 dB on
the schematic). The rejection loss comes from wiring capacitance on the PTAT generator's
gate nets, which the core's routing order now keeps small (doc/failures.md, Extraction).

`signoff run --release signoff/ref_core.toml` of the same day (doc/release.md) ends SIGNOFF PASS: zero DRC errors in the KLayout and
Magic decks, an LVS match, the core's own idac row at every corner (4.51 µA at tt, at least
3.2 µA) and the planted layout fault caught by LVS.

The two planted circuit faults are caught in the same run: the DAC's 16-unit leg drawn at
twice its width fails main_typical, and the Miller capacitor returned to vout fails
phase_margin. The model's trim yield over 10,000 parts a corner keeps every part inside
±2 % (doc/yield.md, from the model).

The plots come from the same run, through doc/data. `make record` copies a whole run's
figures and curves there, and `make datasheet` draws doc/datasheet.md and its plots from
them, among them the output over temperature before and after trim (doc/trim_vout.png),
the loop gain at 0 and 2 mA (doc/loop_gain.png) and the start-up on both ramps
(doc/startup.png). doc/crossings.md holds the crossings run, made outside CI by
`make crossings`.

## Quiescent current

The specification allows 80 µA at 1.8 V, 27 °C and no load. The budget below is the
split at the ff process, where the current is highest, from the settled transient of the
iq testbench with the core extracted (`signoff sim signoff/nukta_rail.toml iq --corner
fast_hot`, with ammeters added to a copy of the macro's netlist).

| branch, by its supply current | ff process |
|---|---|
| reference core (PTAT generator, start-up, CTAT generator, error amplifier) | 25.8 µA |
| pass device: the divider with the PTAT DAC's sink, and the Rz bias (1.8 µA) | 43.3 µA |
| pass-device replicas for Rz and the CC2 switch | 2.5 µA |
| divider switches and DAC supply | 0.5 µA |
| total | 72.3 µA |
| left for the line-voltage compensation branch (3 µA planned) and margin | 7.7 µA |

The Rz bias and the replicas scale with the pass device's current, and take 2.0 µA at tt.

## Layout

The reference core (ptat_gen, startup, ctat_gen and error_amp) is drawn as one flat cell,
ref_core, of 285 × 171 µm (48,557 µm²). layout/ref_core.tcl places every device with
Magic's kit generators and draws every wire, and `make layout` writes
build/layout/ref_core.gds. The PTAT pair is interdigitated with dummies in its own guard
ring, the input pair is a one-row common centroid (D A B B A D), and the NMOS mirrors and
their degeneration resistors sit side by side in one orientation. The start-up branch has
its own supply pin, vdd_start, which the macro ties to vdd. The pass device, divider, DAC
and capacitors stay schematic.

![ref_core layout](doc/ref_core_layout.png)

## Working with it

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, KLayout (with
its Python module in `$PYTHON_EXE` for the layout picture), GNU make, Python 3.11 with
numpy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off tool that judges every figure against the locked limits. Only a run that ends
in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

    make            # netlists every schematic and runs the main testbench at tt
    bash .ci/run    # installs the Python packages, runs the tests and the whole sign-off

`.ci/run` ends in `make test`, which runs pytest, draws the core's layout and runs
`signoff run` on every configuration in `signoff/`. Open items stand in `signoff/pending`,
which CI prints. While designing, `signoff sim signoff/nukta_rail.toml
BENCH --corner tt` runs one testbench at one corner. A deck run by hand in plain ngspice
needs the kit's `.spiceinit` settings (`set ngbehavior=hsa`), which `signoff` supplies.

Three targets stay out of CI because they take longer or are recorded by hand.
`make record` copies the figures and curves of the last whole `signoff run` into
doc/data/, and `make datasheet` writes doc/datasheet.md and its plots from doc/data/ alone.
`make yield` trims 10,000 model parts a corner (doc/yield.md), and `make crossings` runs
each block at the crossings of the specification's ranges (doc/crossings.md).

| folder | contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf blocks (cells/divider.py types out the divider) |
| netlist/ | hand-written SPICE of ref_core and the macro |
| layout/ | the core's layout script and its picture script |
| crossings/ | the crossings configuration and its table script, run by `make crossings` |
| benches/ | ngspice testbenches of the whole macro, and block testbenches in benches/blocks/ |
| nukta_rail/ | trim procedure, model, the trim and model testbenches, measurements, yield, record and datasheet |
| tests/ | pytest, with test inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro, and the drawn core), the copy of the locked limits, and the pending list |
| doc/ | datasheet and its recorded data, design review, design failures, crossings, yield, release runs |

## Using the macro

The macro needs vdd, vss and the ten trim pins. vout carries its own 100 pF, so no
capacitor is added outside, and the load may be anywhere from 0 to 5 mA. The
specification's rows hold at 2 mA, and rows of our own hold the same figures at 5 mA.
Load steps with edges faster than about 300 ns undershoot by more than 150 mV at 5 mA
(doc/edges.md). The trim pins
are static CMOS levels referred to vdd. They are meant to be tied to fuses or to
always-on registers, and they must not change while the rail is in use.

Trim is done once per part at test, with no load at 1.8 V. The output is read at 27 and
110 °C with both codes at mid-scale. The slope code ptrim is chosen first, together with
the absolute code that will follow it, because that step scales the CTAT term and so its
slope. A fresh reading at 27 °C with the slope code applied then sets the absolute code
dtrim. The procedure is `nukta_rail.trim.trim()`, and it uses the divider's own k(code)
table (`nukta_rail/divider_table.py`, generated by `cells/divider.py`) and the DAC's gain
per code (`nukta_rail/design.py`).

The Python model (`nukta_rail/model.py`) gives the output from the blocks' own figures.
It is there for work that is too long to run on transistors, such as the trim yield over
many parts (`make yield`), and for a first estimate of what a change in one block does to
the output. Its parameters come from block testbenches at each corner, and the sign-off
holds it to the transistors within 3 mV after trim.

The macro holds no synthesised logic, because the trim codes are static pins. A logic
testbench, a reset test in Icarus and an OpenROAD flow therefore do not apply.
