# Corner crossings

The locked sign-off holds nukta-rail at tt, slow_cold and fast_hot. The specification's
ranges allow other combinations of process, supply, temperature and passives, so we run
the shortest testbench of every block once at those crossings, together with the main
testbench and the stability testbench. The configuration is crossings/crossings.toml. It
lies outside signoff/, so CI never runs it.

The block testbenches run the leaf schematics with their estimated wire loads. The main
and stability testbenches run the whole circuit with the drawn core extracted, as the
sign-off does, and the other blocks on their schematics. Nothing here comes from the model.

## Crossings

- slow_cold, fast_hot_1v5, slow_hot_1v98 and fast_cold_1v98 cross process, temperature
  and supply. Resistors and capacitors follow the process as in the locked corners (high
  with ss, low with ff).
- fast_rc_high and slow_rc_low turn the passives against the transistors: high resistors
  and capacitors with ff devices, low ones with ss devices.
- tt is run as a reference, so that a miss that the typical corner already shows can be
  told apart.

Both passive crossings sit at 125 °C and 1.98 V. We chose that point by running the block
testbenches, main and stability at both temperature ends and both supply ends:

    signoff sim crossings/crossings.toml main stability blk_ptat blk_ctat blk_amp blk_loop \
        blk_pass blk_dac --corner fast_rc_high,slow_rc_low --at vdd=1.5,1.98 --at temp=-40,125 -j 2

- With ff devices and high passives, 125 °C and 1.98 V gave the lowest amplifier gain
  (46.0 dB against 52.0 dB at 1.5 V and about 62 dB at -40 °C), the largest pass device
  leakage (2.04 µA against 0.73 µA at 1.5 V) and the lowest whole-circuit phase margin at
  no load (54.9° against 56.6 to 59.7°). Only the untrimmed error was a little higher at
  1.5 V (5.08 % against 4.96 %), far inside its 10 % limit.
- With ss devices and low passives, the hot end gave the lowest phase margin in the loop
  testbench (42.0° at 1.98 V and 42.3° at 1.5 V, against 55.1 to 55.7° at -40 °C), the
  lowest amplifier gain (56.1 dB) and the lowest whole-circuit phase margin (51.95°). The
  cold end at 1.5 V mainly lowers headroom, which no row bounds (207 mV across the ictat
  source against 247 mV at slow_cold), and gives 2.9 % of untrimmed error.

## Running it

`make crossings` netlists the cells, runs signoff into build/crossings with
`CROSSINGS_JOBS` cores (2 by default) and then rewrites the Results section below with
crossings/table.py. The script reads build/crossings/report.json and
build/crossings/spec/values.csv, refuses a run whose testbenches or netlists have changed
since, and marks each value against its row. The target fails whenever a row is missed or
cannot be measured, after the table has been written.

## Limits

Whole-circuit rows take the specification's limits (10 % untrimmed error, 45° phase
margin, 10 dB gain margin, 20 dB rejection at 100 kHz). The loop testbench is held to the
same loop limits. Block rows take the first-cut targets of "nukta-rail architecture",
sections Blocks and Loop and supply rejection. Two of them are derived or were:

- The pass device gate may load vg with at most 0.52 pF, a fifth of the first cut's
  2.6 pF Miller capacitor. The limit is kept with the present 3.2 pF.
- The divider tree pole had a row at 12.5 MHz. Its measurement cannot work with the
  feed-forward capacitor from vout to fb_sense, so it was dropped. The tree is judged by
  the whole loop at both dtrim ends, and its resistance is printed.

The amplifier is also run at both ends of its input range (0.3 V at ff and 125 °C, 0.55 V
at slow_cold), and the 1.26 V start-up peak bounds its unbiased ramp. Figures for which the
plan states no number are stretch rows, printed only.

## Findings

The table gives the rows that the last run below misses. The hold on the pull-up limit's
gate and the shorter pull-up MOF went into error_amp between the previous run and this
one. The amplifier's current rose by about 0.5 µA, and no other row moved by more than
0.3 dB or 0.2°. The overshoot detector, whose copies load the first stage's x1 and x2,
went in the run before, and took the amplifier's Gm and roll-off down.

| block | row | limit | worst | where | tt |
|---|---|---|---|---|---|
| error_amp | DC gain, input 0.42 V | at least 60 dB | 52.7 dB | fast_rc_high | 60.1 dB |
| error_amp | DC gain, input 0.3 V | at least 60 dB | 50.3 dB | fast_rc_high | not run |
| error_amp | Gm, input 0.42 V | 100 to 150 µS | 67.2 µS | fast_hot_1v5 | 80.1 µS |
| error_amp | Gm, input 0.3 V | 100 to 150 µS | 50.5 µS | fast_hot_1v5 | not run |
| error_amp | Gm, input 0.55 V | 100 to 150 µS | 88.9 µS | slow_cold | not run |
| error_amp | Gm -3 dB frequency | at least 40 MHz | 16.3 MHz | slow_hot_1v98 | 18.9 MHz |
| error_amp | supply current | at most 10 µA | 13.37 µA | fast_cold_1v98 | 12.92 µA |
| ptat_gen | ictat supply sensitivity | within ±1 %/V | 2.13 %/V | slow_cold | 1.32 %/V |
| pass_dev | gate capacitance on vg | at most 0.52 pF | 0.635 pF | fast_cold_1v98 | 0.625 pF |

- The amplifier's DC gain misses at the 125 °C crossings. At ff and 125 °C the output
  pull-up MP2 has only about 0.25 V across it, and its output conductance takes the gain.
  Three resizing attempts, recorded in the design failures, did not restore 60 dB without
  losing the supply rejection row or the 40 MHz roll-off.
- Gm and its roll-off fell with the detector's copies (about 9 µm² of gate on each of x1
  and x2 in the block testbench, which carries estimated wire loads only). The whole
  circuit keeps at least 62.6° and 17.9 dB at every crossing in the stability testbench,
  and its own rows hold 57.7° and 18.8 dB over mismatch with the core extracted (README).
- The amplifier's current includes about 3.4 µA for the detector and 0.5 µA for the hold.
- ptat_gen's ictat output moves by more than 1 %/V at most crossings. Its effect on Vctat
  is under 0.4 mV/V.
- The 400/0.18 µm pass device, sized for 5 mA and for the amplifier's headroom at
  fast_hot, loads vg with more than the first cut's planned fifth of its Miller
  capacitor. The loop rows are met with it.
- The loop testbench now meets its 45° at every crossing.

## Switch tree testbench

benches/blocks/divider_tree.sp was added because the divider's own testbench printed no
usable figure once the feed-forward capacitor went in. It drives a 100 nA probe current
into fb_sense at dtrim 0 and 31 and reads the drop from the selected tap (fb_force or
tap31) at DC, where the capacitor carries no current. The series resistance is 6.1 to
26.1 kΩ. Its highest value is at fast_hot_1v5 and dtrim 0, not at slow_cold (18.7 kΩ), so
the low supply at 125 °C weakens the switches more than slow devices at -40 °C do.
The plan gives no limit for the resistance alone, so the rows are stretch rows.

## Results

<!-- results: written by crossings/table.py -->

The run finished at 2026-12-25 06:18 UTC on the design of commit 0e153d4. It was made by `make crossings`, which runs the command below and then crossings/table.py.

    signoff run crossings/crossings.toml -j 2 --out build/crossings

It ended in SIGNOFF OPEN. The values come from the schematic netlists of the leaf cells, and from the extracted core wherever a testbench reaches ref_core. The run's notes on netlists:

- pass_dev, miller_comp, divider, ptat_dac, cout and 1 more: simulated from the SPICE netlist, with no layout extracted
- ptat_gen, startup, ctat_gen: simulated from the SPICE netlist, with no layout extracted
- error_amp, pass_dev, miller_comp, cout: simulated from the SPICE netlist, with no layout extracted
- pass_dev: simulated from the SPICE netlist, with no layout extracted
- ptat_dac: simulated from the SPICE netlist, with no layout extracted

### Crossings

| crossing | process | supply | temperature | resistors | capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical | typical |
| slow_cold | ss | 1.5 V | -40 °C | high | high |
| fast_hot_1v5 | ff | 1.5 V | 125 °C | low | low |
| slow_hot_1v98 | ss | 1.98 V | 125 °C | high | high |
| fast_cold_1v98 | ff | 1.98 V | -40 °C | low | low |
| fast_rc_high | ff | 1.98 V | 125 °C | high | high |
| slow_rc_low | ss | 1.98 V | 125 °C | low | low |

### Rows not met

- `ptat_ictat_line` (fail): 2.13417 %/V (at least -1, at most 1) at slow_cold; 7 values from 0.86459 to 2.1342, 6 outside
- `amp_gain` (fail): 52.7457 dB (at least 60) at fast_rc_high; 7 values from 52.746 to 62.369, 4 outside
- `amp_gm` (fail): 67.1837 uS (at least 100, at most 150) at fast_hot_1v5; 7 values from 67.184 to 95.195, 7 outside
- `amp_pole` (fail): 16.2672 MHz (at least 40) at slow_hot_1v98; 7 values from 16.267 to 20.831, 7 outside
- `amp_current` (fail): 13.3719 uA (at most 10) at fast_cold_1v98; 7 values from 12.557 to 13.372, 7 outside
- `amp_gain_low_input` (fail): 50.2474 dB (at least 60) at fast_rc_high vctat=0.3; 2 values from 50.247 to 51.039, 2 outside
- `amp_gm_low_input` (fail): 50.5134 uS (at least 100, at most 150) at fast_hot_1v5 vctat=0.3; 2 values from 50.513 to 51.082, 2 outside
- `amp_gm_high_input` (fail): 88.8812 uS (at least 100, at most 150) at slow_cold vctat=0.55
- `pass_gate` (fail): 0.635176 pF (at most 0.52) at fast_cold_1v98; 7 values from 0.57779 to 0.63518, 7 outside

### Every figure

| testbench | crossing | figure | value | limit | met |
|---|---|---|---|---|---|
| main | tt | vout_err_pct | 0.03825 % | at most 10 % | met |
| main | slow_cold | vout_err_pct | 0.6663 % | at most 10 % | met |
| main | fast_hot_1v5 | vout_err_pct | 1.238 % | at most 10 % | met |
| main | slow_hot_1v98 | vout_err_pct | 1.75 % | at most 10 % | met |
| main | fast_cold_1v98 | vout_err_pct | 0.6153 % | at most 10 % | met |
| main | fast_rc_high | vout_err_pct | 5.216 % | at most 10 % | met |
| main | slow_rc_low | vout_err_pct | 1.962 % | at most 10 % | met |
| main | tt | vctat_v | 0.3955 V | 0.3 to 0.55 V | met |
| main | slow_cold | vctat_v | 0.4637 V | 0.3 to 0.55 V | met |
| main | fast_hot_1v5 | vctat_v | 0.3089 V | 0.3 to 0.55 V | met |
| main | slow_hot_1v98 | vctat_v | 0.3404 V | 0.3 to 0.55 V | met |
| main | fast_cold_1v98 | vctat_v | 0.433 V | 0.3 to 0.55 V | met |
| main | fast_rc_high | vctat_v | 0.3059 V | 0.3 to 0.55 V | met |
| main | slow_rc_low | vctat_v | 0.3428 V | 0.3 to 0.55 V | met |
| main | tt | vout_noload_v | 1.2 V | reported | reported |
| main | slow_cold | vout_noload_v | 1.208 V | reported | reported |
| main | fast_hot_1v5 | vout_noload_v | 1.186 V | reported | reported |
| main | slow_hot_1v98 | vout_noload_v | 1.18 V | reported | reported |
| main | fast_cold_1v98 | vout_noload_v | 1.193 V | reported | reported |
| main | fast_rc_high | vout_noload_v | 1.139 V | reported | reported |
| main | slow_rc_low | vout_noload_v | 1.224 V | reported | reported |
| main | tt | tail_vsd_v | 0.9423 V | reported | reported |
| main | slow_cold | tail_vsd_v | 0.3797 V | reported | reported |
| main | fast_hot_1v5 | tail_vsd_v | 0.9561 V | reported | reported |
| main | slow_hot_1v98 | tail_vsd_v | 1.267 V | reported | reported |
| main | fast_cold_1v98 | tail_vsd_v | 1.041 V | reported | reported |
| main | fast_rc_high | tail_vsd_v | 1.463 V | reported | reported |
| main | slow_rc_low | tail_vsd_v | 1.241 V | reported | reported |
| stability | tt | pm_deg (iload=0) | 68.47 deg | at least 45 deg | met |
| stability | tt | pm_deg (iload=2m) | 76.91 deg | at least 45 deg | met |
| stability | slow_cold | pm_deg (iload=0) | 76.17 deg | at least 45 deg | met |
| stability | slow_cold | pm_deg (iload=2m) | 79.53 deg | at least 45 deg | met |
| stability | fast_hot_1v5 | pm_deg (iload=0) | 66.38 deg | at least 45 deg | met |
| stability | fast_hot_1v5 | pm_deg (iload=2m) | 89.14 deg | at least 45 deg | met |
| stability | slow_hot_1v98 | pm_deg (iload=0) | 69.28 deg | at least 45 deg | met |
| stability | slow_hot_1v98 | pm_deg (iload=2m) | 82.4 deg | at least 45 deg | met |
| stability | fast_cold_1v98 | pm_deg (iload=0) | 62.73 deg | at least 45 deg | met |
| stability | fast_cold_1v98 | pm_deg (iload=2m) | 72.4 deg | at least 45 deg | met |
| stability | fast_rc_high | pm_deg (iload=0) | 62.63 deg | at least 45 deg | met |
| stability | fast_rc_high | pm_deg (iload=2m) | 91.25 deg | at least 45 deg | met |
| stability | slow_rc_low | pm_deg (iload=0) | 67.68 deg | at least 45 deg | met |
| stability | slow_rc_low | pm_deg (iload=2m) | 80.01 deg | at least 45 deg | met |
| stability | tt | gm_db (iload=0) | 24.94 dB | at least 10 dB | met |
| stability | tt | gm_db (iload=2m) | 20.34 dB | at least 10 dB | met |
| stability | slow_cold | gm_db (iload=0) | 24.06 dB | at least 10 dB | met |
| stability | slow_cold | gm_db (iload=2m) | 22.25 dB | at least 10 dB | met |
| stability | fast_hot_1v5 | gm_db (iload=0) | 29.87 dB | at least 10 dB | met |
| stability | fast_hot_1v5 | gm_db (iload=2m) | 20.06 dB | at least 10 dB | met |
| stability | slow_hot_1v98 | gm_db (iload=0) | 26.73 dB | at least 10 dB | met |
| stability | slow_hot_1v98 | gm_db (iload=2m) | 20.96 dB | at least 10 dB | met |
| stability | fast_cold_1v98 | gm_db (iload=0) | 25.41 dB | at least 10 dB | met |
| stability | fast_cold_1v98 | gm_db (iload=2m) | 19.49 dB | at least 10 dB | met |
| stability | fast_rc_high | gm_db (iload=0) | 34 dB | at least 10 dB | met |
| stability | fast_rc_high | gm_db (iload=2m) | 23.43 dB | at least 10 dB | met |
| stability | slow_rc_low | gm_db (iload=0) | 24.74 dB | at least 10 dB | met |
| stability | slow_rc_low | gm_db (iload=2m) | 17.63 dB | at least 10 dB | met |
| stability | slow_cold | pm_deg (dcode=0, iload=0, pcode=31) | 70.28 deg | at least 45 deg | met |
| stability | slow_cold | gm_db (dcode=0, iload=0, pcode=31) | 22.69 dB | at least 10 dB | met |
| stability | slow_cold | vout_v (dcode=0, iload=0, pcode=31) | 1.109 V | reported | reported |
| stability | slow_cold | pm_deg (dcode=31, iload=0, pcode=0) | 80.11 deg | at least 45 deg | met |
| stability | slow_cold | gm_db (dcode=31, iload=0, pcode=0) | 25.17 dB | at least 10 dB | met |
| stability | slow_cold | vout_v (dcode=31, iload=0, pcode=0) | 1.289 V | reported | reported |
| ptat_gen | tt | idac_ua | 4.509 uA | at least 2.5 uA | met |
| ptat_gen | slow_cold | idac_ua | 3.208 uA | at least 2.5 uA | met |
| ptat_gen | fast_hot_1v5 | idac_ua | 6.31 uA | at least 2.5 uA | met |
| ptat_gen | slow_hot_1v98 | idac_ua | 4.349 uA | at least 2.5 uA | met |
| ptat_gen | fast_cold_1v98 | idac_ua | 4.612 uA | at least 2.5 uA | met |
| ptat_gen | fast_rc_high | idac_ua | 4.459 uA | at least 2.5 uA | met |
| ptat_gen | slow_rc_low | idac_ua | 6.148 uA | at least 2.5 uA | met |
| ptat_gen | tt | idac_line_pct_per_v | 0.4402 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_cold | idac_line_pct_per_v | 0.7384 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_hot_1v5 | idac_line_pct_per_v | 0.6681 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_hot_1v98 | idac_line_pct_per_v | 0.3972 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_cold_1v98 | idac_line_pct_per_v | 0.5116 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_rc_high | idac_line_pct_per_v | 0.3595 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_rc_low | idac_line_pct_per_v | 0.7917 %/V | -1 to 1 %/V | met |
| ptat_gen | tt | iamp_line_pct_per_v | 0.245 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_cold | iamp_line_pct_per_v | 0.4203 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_hot_1v5 | iamp_line_pct_per_v | 0.2872 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_hot_1v98 | iamp_line_pct_per_v | 0.2205 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_cold_1v98 | iamp_line_pct_per_v | 0.2871 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_rc_high | iamp_line_pct_per_v | 0.2005 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_rc_low | iamp_line_pct_per_v | 0.3442 %/V | -1 to 1 %/V | met |
| ptat_gen | tt | ictat_line_pct_per_v | 1.32 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | slow_cold | ictat_line_pct_per_v | 2.134 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | fast_hot_1v5 | ictat_line_pct_per_v | 1.092 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | slow_hot_1v98 | ictat_line_pct_per_v | 1.038 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | fast_cold_1v98 | ictat_line_pct_per_v | 1.666 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | fast_rc_high | ictat_line_pct_per_v | 0.8646 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_rc_low | ictat_line_pct_per_v | 1.834 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | tt | i_branch_ua | 2.032 uA | reported | reported |
| ptat_gen | slow_cold | i_branch_ua | 1.485 uA | reported | reported |
| ptat_gen | fast_hot_1v5 | i_branch_ua | 2.779 uA | reported | reported |
| ptat_gen | slow_hot_1v98 | i_branch_ua | 1.938 uA | reported | reported |
| ptat_gen | fast_cold_1v98 | i_branch_ua | 2.097 uA | reported | reported |
| ptat_gen | fast_rc_high | i_branch_ua | 1.959 uA | reported | reported |
| ptat_gen | slow_rc_low | i_branch_ua | 2.736 uA | reported | reported |
| ptat_gen | tt | ictat_ua | 0.975 uA | reported | reported |
| ptat_gen | slow_cold | ictat_ua | 0.6851 uA | reported | reported |
| ptat_gen | fast_hot_1v5 | ictat_ua | 1.369 uA | reported | reported |
| ptat_gen | slow_hot_1v98 | ictat_ua | 0.9398 uA | reported | reported |
| ptat_gen | fast_cold_1v98 | ictat_ua | 0.9983 uA | reported | reported |
| ptat_gen | fast_rc_high | ictat_ua | 0.9698 uA | reported | reported |
| ptat_gen | slow_rc_low | ictat_ua | 1.328 uA | reported | reported |
| ptat_gen | tt | idac_tc_ppm | 1818 ppm/C | reported | reported |
| ptat_gen | slow_cold | idac_tc_ppm | 1792 ppm/C | reported | reported |
| ptat_gen | fast_hot_1v5 | idac_tc_ppm | 1871 ppm/C | reported | reported |
| ptat_gen | slow_hot_1v98 | idac_tc_ppm | 1783 ppm/C | reported | reported |
| ptat_gen | fast_cold_1v98 | idac_tc_ppm | 1878 ppm/C | reported | reported |
| ptat_gen | fast_rc_high | idac_tc_ppm | 1829 ppm/C | reported | reported |
| ptat_gen | slow_rc_low | idac_tc_ppm | 1858 ppm/C | reported | reported |
| ctat_gen | tt | vctat_mv | 395.5 mV | 300 to 550 mV | met |
| ctat_gen | slow_cold | vctat_mv | 463.7 mV | 300 to 550 mV | met |
| ctat_gen | fast_hot_1v5 | vctat_mv | 308.9 mV | 300 to 550 mV | met |
| ctat_gen | slow_hot_1v98 | vctat_mv | 340.4 mV | 300 to 550 mV | met |
| ctat_gen | fast_cold_1v98 | vctat_mv | 433 mV | 300 to 550 mV | met |
| ctat_gen | fast_rc_high | vctat_mv | 305.9 mV | 300 to 550 mV | met |
| ctat_gen | slow_rc_low | vctat_mv | 342.7 mV | 300 to 550 mV | met |
| ctat_gen | tt | headroom_mv | 612.1 mV | reported | reported |
| ctat_gen | slow_cold | headroom_mv | 246.8 mV | reported | reported |
| ctat_gen | fast_hot_1v5 | headroom_mv | 374.2 mV | reported | reported |
| ctat_gen | slow_hot_1v98 | headroom_mv | 839.2 mV | reported | reported |
| ctat_gen | fast_cold_1v98 | headroom_mv | 766.5 mV | reported | reported |
| ctat_gen | fast_rc_high | headroom_mv | 922.8 mV | reported | reported |
| ctat_gen | slow_rc_low | headroom_mv | 770.3 mV | reported | reported |
| ctat_gen | tt | slope_mv_per_k | -0.7491 mV/K | reported | reported |
| ctat_gen | slow_cold | slope_mv_per_k | -0.7481 mV/K | reported | reported |
| ctat_gen | fast_hot_1v5 | slope_mv_per_k | -0.7509 mV/K | reported | reported |
| ctat_gen | slow_hot_1v98 | slope_mv_per_k | -0.7486 mV/K | reported | reported |
| ctat_gen | fast_cold_1v98 | slope_mv_per_k | -0.7511 mV/K | reported | reported |
| ctat_gen | fast_rc_high | slope_mv_per_k | -0.7439 mV/K | reported | reported |
| ctat_gen | slow_rc_low | slope_mv_per_k | -0.7572 mV/K | reported | reported |
| ctat_gen | tt | dvctat_mv | 4.815 mV | reported | reported |
| ctat_gen | slow_cold | dvctat_mv | 5.314 mV | reported | reported |
| ctat_gen | fast_hot_1v5 | dvctat_mv | 2.711 mV | reported | reported |
| ctat_gen | slow_hot_1v98 | dvctat_mv | 4.001 mV | reported | reported |
| ctat_gen | fast_cold_1v98 | dvctat_mv | 4.609 mV | reported | reported |
| ctat_gen | fast_rc_high | dvctat_mv | 4.747 mV | reported | reported |
| ctat_gen | slow_rc_low | dvctat_mv | 1.762 mV | reported | reported |
| ctat_gen | tt | vctat_line_mv_per_v | 0.327 mV/V | reported | reported |
| ctat_gen | slow_cold | vctat_line_mv_per_v | 0.4242 mV/V | reported | reported |
| ctat_gen | fast_hot_1v5 | vctat_line_mv_per_v | 0.2835 mV/V | reported | reported |
| ctat_gen | slow_hot_1v98 | vctat_line_mv_per_v | 0.2722 mV/V | reported | reported |
| ctat_gen | fast_cold_1v98 | vctat_line_mv_per_v | 0.3532 mV/V | reported | reported |
| ctat_gen | fast_rc_high | vctat_line_mv_per_v | 0.2588 mV/V | reported | reported |
| ctat_gen | slow_rc_low | vctat_line_mv_per_v | 0.3039 mV/V | reported | reported |
| ctat_gen | tt | vctat_noise_uvrms | 23.01 uVrms | reported | reported |
| ctat_gen | slow_cold | vctat_noise_uvrms | 18.07 uVrms | reported | reported |
| ctat_gen | fast_hot_1v5 | vctat_noise_uvrms | 29.58 uVrms | reported | reported |
| ctat_gen | slow_hot_1v98 | vctat_noise_uvrms | 27.49 uVrms | reported | reported |
| ctat_gen | fast_cold_1v98 | vctat_noise_uvrms | 19.32 uVrms | reported | reported |
| ctat_gen | fast_rc_high | vctat_noise_uvrms | 26.71 uVrms | reported | reported |
| ctat_gen | slow_rc_low | vctat_noise_uvrms | 30.55 uVrms | reported | reported |
| error_amp | tt | dc_gain_db | 60.05 dB | at least 60 dB | met |
| error_amp | slow_cold | dc_gain_db | 62.37 dB | at least 60 dB | met |
| error_amp | fast_hot_1v5 | dc_gain_db | 53.54 dB | at least 60 dB | **missed** |
| error_amp | slow_hot_1v98 | dc_gain_db | 55.54 dB | at least 60 dB | **missed** |
| error_amp | fast_cold_1v98 | dc_gain_db | 62.36 dB | at least 60 dB | met |
| error_amp | fast_rc_high | dc_gain_db | 52.75 dB | at least 60 dB | **missed** |
| error_amp | slow_rc_low | dc_gain_db | 55.54 dB | at least 60 dB | **missed** |
| error_amp | tt | gm_us | 80.1 uS | 100 to 150 uS | **missed** |
| error_amp | slow_cold | gm_us | 90.59 uS | 100 to 150 uS | **missed** |
| error_amp | fast_hot_1v5 | gm_us | 67.18 uS | 100 to 150 uS | **missed** |
| error_amp | slow_hot_1v98 | gm_us | 70.07 uS | 100 to 150 uS | **missed** |
| error_amp | fast_cold_1v98 | gm_us | 95.19 uS | 100 to 150 uS | **missed** |
| error_amp | fast_rc_high | gm_us | 67.96 uS | 100 to 150 uS | **missed** |
| error_amp | slow_rc_low | gm_us | 70.07 uS | 100 to 150 uS | **missed** |
| error_amp | tt | gm_f3db_mhz | 18.91 MHz | at least 40 MHz | **missed** |
| error_amp | slow_cold | gm_f3db_mhz | 20.83 MHz | at least 40 MHz | **missed** |
| error_amp | fast_hot_1v5 | gm_f3db_mhz | 16.3 MHz | at least 40 MHz | **missed** |
| error_amp | slow_hot_1v98 | gm_f3db_mhz | 16.27 MHz | at least 40 MHz | **missed** |
| error_amp | fast_cold_1v98 | gm_f3db_mhz | 20.44 MHz | at least 40 MHz | **missed** |
| error_amp | fast_rc_high | gm_f3db_mhz | 16.49 MHz | at least 40 MHz | **missed** |
| error_amp | slow_rc_low | gm_f3db_mhz | 16.27 MHz | at least 40 MHz | **missed** |
| error_amp | tt | iq_ua | 12.92 uA | at most 10 uA | **missed** |
| error_amp | slow_cold | iq_ua | 12.73 uA | at most 10 uA | **missed** |
| error_amp | fast_hot_1v5 | iq_ua | 12.56 uA | at most 10 uA | **missed** |
| error_amp | slow_hot_1v98 | iq_ua | 12.87 uA | at most 10 uA | **missed** |
| error_amp | fast_cold_1v98 | iq_ua | 13.37 uA | at most 10 uA | **missed** |
| error_amp | fast_rc_high | iq_ua | 13.21 uA | at most 10 uA | **missed** |
| error_amp | slow_rc_low | iq_ua | 12.87 uA | at most 10 uA | **missed** |
| error_amp | tt | vout_unbiased_peak_v | 0.06398 V | at most 1.26 V | met |
| error_amp | slow_cold | vout_unbiased_peak_v | 0.0465 V | at most 1.26 V | met |
| error_amp | fast_hot_1v5 | vout_unbiased_peak_v | 0.08656 V | at most 1.26 V | met |
| error_amp | slow_hot_1v98 | vout_unbiased_peak_v | 0.1151 V | at most 1.26 V | met |
| error_amp | fast_cold_1v98 | vout_unbiased_peak_v | 0.0661 V | at most 1.26 V | met |
| error_amp | fast_rc_high | vout_unbiased_peak_v | 0.1171 V | at most 1.26 V | met |
| error_amp | slow_rc_low | vout_unbiased_peak_v | 0.1146 V | at most 1.26 V | met |
| error_amp | tt | offset_mv | 0.3325 mV | reported | reported |
| error_amp | slow_cold | offset_mv | 0.2134 mV | reported | reported |
| error_amp | fast_hot_1v5 | offset_mv | 0.4334 mV | reported | reported |
| error_amp | slow_hot_1v98 | offset_mv | 0.5388 mV | reported | reported |
| error_amp | fast_cold_1v98 | offset_mv | 0.247 mV | reported | reported |
| error_amp | fast_rc_high | offset_mv | 0.4856 mV | reported | reported |
| error_amp | slow_rc_low | offset_mv | 0.5388 mV | reported | reported |
| error_amp | tt | vg_unbiased_v | 1.8 V | reported | reported |
| error_amp | slow_cold | vg_unbiased_v | 1.5 V | reported | reported |
| error_amp | fast_hot_1v5 | vg_unbiased_v | 1.5 V | reported | reported |
| error_amp | slow_hot_1v98 | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | fast_cold_1v98 | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | fast_rc_high | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | slow_rc_low | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | fast_hot_1v5 | dc_gain_db (vctat=0.3) | 51.04 dB | at least 60 dB | **missed** |
| error_amp | fast_rc_high | dc_gain_db (vctat=0.3) | 50.25 dB | at least 60 dB | **missed** |
| error_amp | fast_hot_1v5 | gm_us (vctat=0.3) | 50.51 uS | 100 to 150 uS | **missed** |
| error_amp | fast_rc_high | gm_us (vctat=0.3) | 51.08 uS | 100 to 150 uS | **missed** |
| error_amp | slow_cold | dc_gain_db (vctat=0.55) | 62.32 dB | at least 60 dB | met |
| error_amp | slow_cold | gm_us (vctat=0.55) | 88.88 uS | 100 to 150 uS | **missed** |
| loop | tt | pm_deg (iload=0) | 67.88 deg | at least 45 deg | met |
| loop | tt | pm_deg (iload=2m) | 83.47 deg | at least 45 deg | met |
| loop | slow_cold | pm_deg (iload=0) | 76.95 deg | at least 45 deg | met |
| loop | slow_cold | pm_deg (iload=2m) | 86.57 deg | at least 45 deg | met |
| loop | fast_hot_1v5 | pm_deg (iload=0) | 59.28 deg | at least 45 deg | met |
| loop | fast_hot_1v5 | pm_deg (iload=2m) | 81.45 deg | at least 45 deg | met |
| loop | slow_hot_1v98 | pm_deg (iload=0) | 68.55 deg | at least 45 deg | met |
| loop | slow_hot_1v98 | pm_deg (iload=2m) | 83.37 deg | at least 45 deg | met |
| loop | fast_cold_1v98 | pm_deg (iload=0) | 65.4 deg | at least 45 deg | met |
| loop | fast_cold_1v98 | pm_deg (iload=2m) | 81.22 deg | at least 45 deg | met |
| loop | fast_rc_high | pm_deg (iload=0) | 59.42 deg | at least 45 deg | met |
| loop | fast_rc_high | pm_deg (iload=2m) | 83.62 deg | at least 45 deg | met |
| loop | slow_rc_low | pm_deg (iload=0) | 64.52 deg | at least 45 deg | met |
| loop | slow_rc_low | pm_deg (iload=2m) | 79.8 deg | at least 45 deg | met |
| loop | tt | gm_db (iload=0) | 27.21 dB | at least 10 dB | met |
| loop | tt | gm_db (iload=2m) | 21.28 dB | at least 10 dB | met |
| loop | slow_cold | gm_db (iload=0) | 26.06 dB | at least 10 dB | met |
| loop | slow_cold | gm_db (iload=2m) | 23.9 dB | at least 10 dB | met |
| loop | fast_hot_1v5 | gm_db (iload=0) | 29.25 dB | at least 10 dB | met |
| loop | fast_hot_1v5 | gm_db (iload=2m) | 19.66 dB | at least 10 dB | met |
| loop | slow_hot_1v98 | gm_db (iload=0) | 26.9 dB | at least 10 dB | met |
| loop | slow_hot_1v98 | gm_db (iload=2m) | 19.74 dB | at least 10 dB | met |
| loop | fast_cold_1v98 | gm_db (iload=0) | 28.27 dB | at least 10 dB | met |
| loop | fast_cold_1v98 | gm_db (iload=2m) | 22.25 dB | at least 10 dB | met |
| loop | fast_rc_high | gm_db (iload=0) | 31.32 dB | at least 10 dB | met |
| loop | fast_rc_high | gm_db (iload=2m) | 21.13 dB | at least 10 dB | met |
| loop | slow_rc_low | gm_db (iload=0) | 25.89 dB | at least 10 dB | met |
| loop | slow_rc_low | gm_db (iload=2m) | 18.27 dB | at least 10 dB | met |
| loop | tt | psrr_db (iload=2m, vdd=1.5) | 30.42 dB | at least 20 dB | met |
| loop | slow_cold | psrr_db (iload=2m, vdd=1.5) | 28.32 dB | at least 20 dB | met |
| loop | fast_hot_1v5 | psrr_db (iload=2m, vdd=1.5) | 31.97 dB | at least 20 dB | met |
| loop | slow_hot_1v98 | psrr_db (iload=2m, vdd=1.5) | 27.88 dB | at least 20 dB | met |
| loop | fast_cold_1v98 | psrr_db (iload=2m, vdd=1.5) | 30.87 dB | at least 20 dB | met |
| loop | fast_rc_high | psrr_db (iload=2m, vdd=1.5) | 26.66 dB | at least 20 dB | met |
| loop | slow_rc_low | psrr_db (iload=2m, vdd=1.5) | 32.55 dB | at least 20 dB | met |
| loop | tt | ugf_mhz (iload=0) | 1.129 MHz | reported | reported |
| loop | tt | ugf_mhz (iload=2m) | 4.26 MHz | reported | reported |
| loop | slow_cold | ugf_mhz (iload=0) | 1.047 MHz | reported | reported |
| loop | slow_cold | ugf_mhz (iload=2m) | 3.119 MHz | reported | reported |
| loop | fast_hot_1v5 | ugf_mhz (iload=0) | 1.148 MHz | reported | reported |
| loop | fast_hot_1v5 | ugf_mhz (iload=2m) | 4.9 MHz | reported | reported |
| loop | slow_hot_1v98 | ugf_mhz (iload=0) | 1.055 MHz | reported | reported |
| loop | slow_hot_1v98 | ugf_mhz (iload=2m) | 4.484 MHz | reported | reported |
| loop | fast_cold_1v98 | ugf_mhz (iload=0) | 1.262 MHz | reported | reported |
| loop | fast_cold_1v98 | ugf_mhz (iload=2m) | 4.332 MHz | reported | reported |
| loop | fast_rc_high | ugf_mhz (iload=0) | 0.8974 MHz | reported | reported |
| loop | fast_rc_high | ugf_mhz (iload=2m) | 4.142 MHz | reported | reported |
| loop | slow_rc_low | ugf_mhz (iload=0) | 1.311 MHz | reported | reported |
| loop | slow_rc_low | ugf_mhz (iload=2m) | 5.566 MHz | reported | reported |
| pass_dev | tt | id_ma | 15.21 mA | at least 2 mA | met |
| pass_dev | slow_cold | id_ma | 7.908 mA | at least 2 mA | met |
| pass_dev | fast_hot_1v5 | id_ma | 12.25 mA | at least 2 mA | met |
| pass_dev | slow_hot_1v98 | id_ma | 15.8 mA | at least 2 mA | met |
| pass_dev | fast_cold_1v98 | id_ma | 19.63 mA | at least 2 mA | met |
| pass_dev | fast_rc_high | id_ma | 18.19 mA | at least 2 mA | met |
| pass_dev | slow_rc_low | id_ma | 15.8 mA | at least 2 mA | met |
| pass_dev | tt | cgate_pf | 0.6253 pF | at most 0.52 pF | **missed** |
| pass_dev | slow_cold | cgate_pf | 0.5778 pF | at most 0.52 pF | **missed** |
| pass_dev | fast_hot_1v5 | cgate_pf | 0.6168 pF | at most 0.52 pF | **missed** |
| pass_dev | slow_hot_1v98 | cgate_pf | 0.6272 pF | at most 0.52 pF | **missed** |
| pass_dev | fast_cold_1v98 | cgate_pf | 0.6352 pF | at most 0.52 pF | **missed** |
| pass_dev | fast_rc_high | cgate_pf | 0.6337 pF | at most 0.52 pF | **missed** |
| pass_dev | slow_rc_low | cgate_pf | 0.6272 pF | at most 0.52 pF | **missed** |
| pass_dev | tt | leak_na | 0.01422 nA | reported | reported |
| pass_dev | slow_cold | leak_na | 0.0003 nA | reported | reported |
| pass_dev | fast_hot_1v5 | leak_na | 59.19 nA | reported | reported |
| pass_dev | slow_hot_1v98 | leak_na | 9.928 nA | reported | reported |
| pass_dev | fast_cold_1v98 | leak_na | 0.0008042 nA | reported | reported |
| pass_dev | fast_rc_high | leak_na | 96.35 nA | reported | reported |
| pass_dev | slow_rc_low | leak_na | 9.928 nA | reported | reported |
| divider_tree | tt | tree_kohm_code0 | 12.09 kOhm | reported | reported |
| divider_tree | slow_cold | tree_kohm_code0 | 18.68 kOhm | reported | reported |
| divider_tree | fast_hot_1v5 | tree_kohm_code0 | 26.07 kOhm | reported | reported |
| divider_tree | slow_hot_1v98 | tree_kohm_code0 | 14.13 kOhm | reported | reported |
| divider_tree | fast_cold_1v98 | tree_kohm_code0 | 7.349 kOhm | reported | reported |
| divider_tree | fast_rc_high | tree_kohm_code0 | 11.52 kOhm | reported | reported |
| divider_tree | slow_rc_low | tree_kohm_code0 | 15.68 kOhm | reported | reported |
| divider_tree | tt | tree_kohm_code31 | 9.526 kOhm | reported | reported |
| divider_tree | slow_cold | tree_kohm_code31 | 11.36 kOhm | reported | reported |
| divider_tree | fast_hot_1v5 | tree_kohm_code31 | 16.57 kOhm | reported | reported |
| divider_tree | slow_hot_1v98 | tree_kohm_code31 | 12.22 kOhm | reported | reported |
| divider_tree | fast_cold_1v98 | tree_kohm_code31 | 6.098 kOhm | reported | reported |
| divider_tree | fast_rc_high | tree_kohm_code31 | 10.11 kOhm | reported | reported |
| divider_tree | slow_rc_low | tree_kohm_code31 | 12.84 kOhm | reported | reported |
| divider | tt | k_err_pct | 0.0001889 % | reported | reported |
| divider | slow_cold | k_err_pct | 0.022 % | reported | reported |
| divider | fast_hot_1v5 | k_err_pct | 0.04621 % | reported | reported |
| divider | slow_hot_1v98 | k_err_pct | 0.09428 % | reported | reported |
| divider | fast_cold_1v98 | k_err_pct | 0.07132 % | reported | reported |
| divider | fast_rc_high | k_err_pct | 0.09468 % | reported | reported |
| divider | slow_rc_low | k_err_pct | 0.04541 % | reported | reported |
| divider | tt | k_code31 | 0.6462  | reported | reported |
| divider | slow_cold | k_code31 | 0.6463  | reported | reported |
| divider | fast_hot_1v5 | k_code31 | 0.6461  | reported | reported |
| divider | slow_hot_1v98 | k_code31 | 0.6459  | reported | reported |
| divider | fast_cold_1v98 | k_code31 | 0.6465  | reported | reported |
| divider | fast_rc_high | k_code31 | 0.6459  | reported | reported |
| divider | slow_rc_low | k_code31 | 0.6461  | reported | reported |
| ptat_dac | tt | vov_mv | 178.7 mV | at most 250 mV | met |
| ptat_dac | slow_cold | vov_mv | 145.6 mV | at most 250 mV | met |
| ptat_dac | fast_hot_1v5 | vov_mv | 234.8 mV | at most 250 mV | met |
| ptat_dac | slow_hot_1v98 | vov_mv | 248.1 mV | at most 250 mV | met |
| ptat_dac | fast_cold_1v98 | vov_mv | 135.4 mV | at most 250 mV | met |
| ptat_dac | fast_rc_high | vov_mv | 234.8 mV | at most 250 mV | met |
| ptat_dac | slow_rc_low | vov_mv | 248.1 mV | at most 250 mV | met |
| ptat_dac | tt | compliance_pct | 1.169 % | reported | reported |
| ptat_dac | slow_cold | compliance_pct | 1.211 % | reported | reported |
| ptat_dac | fast_hot_1v5 | compliance_pct | 1.213 % | reported | reported |
| ptat_dac | slow_hot_1v98 | compliance_pct | 1.184 % | reported | reported |
| ptat_dac | fast_cold_1v98 | compliance_pct | 1.361 % | reported | reported |
| ptat_dac | fast_rc_high | compliance_pct | 1.215 % | reported | reported |
| ptat_dac | slow_rc_low | compliance_pct | 1.184 % | reported | reported |
| ptat_dac | tt | step_pct | 1.299 % | reported | reported |
| ptat_dac | slow_cold | step_pct | 1.294 % | reported | reported |
| ptat_dac | fast_hot_1v5 | step_pct | 1.302 % | reported | reported |
| ptat_dac | slow_hot_1v98 | step_pct | 1.295 % | reported | reported |
| ptat_dac | fast_cold_1v98 | step_pct | 1.304 % | reported | reported |
| ptat_dac | fast_rc_high | step_pct | 1.302 % | reported | reported |
| ptat_dac | slow_rc_low | step_pct | 1.295 % | reported | reported |
| ptat_dac | tt | isink_ua_code16 | 25.88 uA | reported | reported |
| ptat_dac | slow_cold | isink_ua_code16 | 25.9 uA | reported | reported |
| ptat_dac | fast_hot_1v5 | isink_ua_code16 | 25.87 uA | reported | reported |
| ptat_dac | slow_hot_1v98 | isink_ua_code16 | 25.95 uA | reported | reported |
| ptat_dac | fast_cold_1v98 | isink_ua_code16 | 25.79 uA | reported | reported |
| ptat_dac | fast_rc_high | isink_ua_code16 | 25.87 uA | reported | reported |
| ptat_dac | slow_rc_low | isink_ua_code16 | 25.95 uA | reported | reported |
| cout | tt | c_pf | 100.1 pF | reported | reported |
| cout | slow_cold | c_pf | 112.4 pF | reported | reported |
| cout | fast_hot_1v5 | c_pf | 88.57 pF | reported | reported |
| cout | slow_hot_1v98 | c_pf | 112.4 pF | reported | reported |
| cout | fast_cold_1v98 | c_pf | 88.57 pF | reported | reported |
| cout | fast_rc_high | c_pf | 112.4 pF | reported | reported |
| cout | slow_rc_low | c_pf | 88.57 pF | reported | reported |

<!-- end of results -->
