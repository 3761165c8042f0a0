# Corner crossings

The locked sign-off holds nukta-rail at tt, slow_cold and fast_hot. The specification's
ranges allow other combinations of process, supply, temperature and passives, so we run
the shortest testbench of every block once at those crossings, together with the main
testbench and the stability testbench. The configuration is crossings/crossings.toml. It
lies outside signoff/, so CI never runs it.

Every figure comes from the schematic netlists with their estimated wire loads. No block
is drawn yet, so nothing here comes from an extracted layout or from the model.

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
sections Blocks and Loop and supply rejection. Two of them are derived:

- The pass device gate may load vg with at most 0.52 pF, a fifth of the 2.6 pF Miller
  capacitor.
- The divider tree pole must reach 12.5 MHz, the figure that the design failures give for
  the plan's rule of five times the unity-gain frequency.

The amplifier is also run at both ends of its input range (0.3 V at ff and 125 °C, 0.55 V
at slow_cold), and the 1.26 V start-up peak bounds its unbiased ramp. Figures for which the
plan states no number are stretch rows, printed only.

## Findings

Nothing was mended in this run. The rows below are missed or give no value, and each
waits for its block to be mended or for the row to be listed as open.

| block | row | limit | worst | where | tt |
|---|---|---|---|---|---|
| error_amp | DC gain, input 0.42 V | at least 60 dB | 46.0 dB | fast_rc_high | 60.3 dB |
| error_amp | DC gain, input 0.3 V | at least 60 dB | 41.9 dB | fast_rc_high | not run |
| error_amp | Gm, input 0.42 V | 100 to 150 µS | 87.3 µS | fast_hot_1v5 | 92.7 µS |
| error_amp | Gm, input 0.3 V | 100 to 150 µS | 53.6 µS | fast_hot_1v5 | not run |
| error_amp | Gm, input 0.55 V | 100 to 150 µS | 87.6 µS | slow_cold | not run |
| error_amp | Gm -3 dB frequency | at least 40 MHz | 34.9 MHz | slow_rc_low | 43.7 MHz |
| error_amp | supply current | at most 10 µA | 10.29 µA | fast_rc_high | 9.60 µA |
| ptat_gen | ictat supply sensitivity | within ±1 %/V | 2.12 %/V | slow_cold | 1.32 %/V |
| loop | phase margin, no load | at least 45° | 42.0° | slow_rc_low | 51.3° |
| divider | tree pole, dtrim 0 and 31 | at least 12.5 MHz | no value | every crossing | no value |

- The amplifier's DC gain misses at every 125 °C crossing, slow devices included (52.0 dB
  at fast_hot_1v5, 56.1 dB at slow_hot_1v98 and slow_rc_low). The miss is therefore not
  confined to the fast corner that the design failures already name. At the 0.3 V end of
  the input range the gain falls to 47.7 and 41.9 dB and Gm to about 54 µS, which points
  at the input pair leaving saturation.
- Gm is 87 to 94 µS at every crossing and at tt, so the 100 µS target is missed at the
  typical corner too. The Gm roll-off sits at 34.9 to 35.4 MHz at every 125 °C crossing.
  The supply current passes 10 µA at 1.98 V and 125 °C (10.19 to 10.29 µA).
- ptat_gen's ictat output moves by more than 1 %/V at every crossing but fast_rc_high,
  as the design failures already record for tt.
- The loop testbench drops to 42.0° at slow_rc_low with no load and holds 45.2° at
  fast_hot_1v5. The whole circuit at slow_rc_low keeps 51.95° in the stability testbench,
  where the divider, ctat_gen and ptat_dac are transistors rather than bench sources. The
  loop testbench's 2 mA gain margin is met at slow_hot_1v98 by 0.06 dB.
- The divider testbench gives no value anywhere, tt included, because of the testbench
  and not the block. The 2 pF feed-forward capacitor from vout to fb_sense makes
  v(fb_sense)/v(vout) rise towards one at high frequency, so it never falls 3 dB below its
  DC value, the measurement fails and ngspice voids the run with its tap-fraction figures.
  The testbench must be mended to measure the tree without that path.
- Close to their limits but met: the ptat_dac overdrive (248.1 mV against 250 mV at
  slow_hot_1v98 and slow_rc_low) and the whole-circuit no-load phase margin at mid-scale
  codes (50.1° at slow_hot_1v98).

The whole circuit works at every crossing. The untrimmed error stays within 4.96 %
(fast_rc_high), the stability testbench holds at least 50.1° and 12.1 dB at mid-scale
codes, and at slow_cold the trim ends hold 51.0° and 39.6 dB (dtrim 0 with ptrim 31) and
62.6° and 40.9 dB (dtrim 31 with ptrim 0). The switch tree therefore keeps the loop stable
at slow_cold at both trim ends.

## Switch tree testbench

benches/blocks/divider_tree.sp was added because the divider's own testbench prints no
usable figure since the feed-forward capacitor went in. It drives a 100 nA probe current
into fb_sense at dtrim 0 and 31 and reads the drop from the selected tap (fb_force or
tap31) at DC, where the capacitor carries no current. The series resistance is 6.1 to
26.1 kΩ. Its highest value is at fast_hot_1v5 and dtrim 0, not at slow_cold (18.7 kΩ), so
the low supply at 125 °C weakens the switches more than slow devices at -40 °C do.
The plan gives no limit for the resistance alone, so the rows are stretch rows.

## Results

<!-- results: written by crossings/table.py -->

The run finished at 2026-12-24 07:17 UTC on the design of commit 17d43b3. It was made by `make crossings`, which runs the command below and then crossings/table.py.

    signoff run crossings/crossings.toml -j 2 --out build/crossings

It ended in SIGNOFF FAIL. Every value comes from the schematic netlists.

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

- `ptat_ictat_line` (fail): 2.12363 %/V (at least -1, at most 1) at slow_cold; 7 values from 0.86938 to 2.1236, 6 outside
- `amp_gain` (fail): 46.0344 dB (at least 60) at fast_rc_high; 7 values from 46.034 to 62.014, 4 outside
- `amp_gm` (fail): 87.269 uS (at least 100, at most 150) at fast_hot_1v5; 7 values from 87.269 to 93.663, 7 outside
- `amp_pole` (fail): 34.8822 MHz (at least 40) at slow_rc_low; 7 values from 34.882 to 52.805, 4 outside
- `amp_current` (fail): 10.2862 uA (at most 10) at fast_rc_high; 7 values from 9.1842 to 10.286, 3 outside
- `amp_gain_low_input` (fail): 41.857 dB (at least 60) at fast_rc_high vctat=0.3; 2 values from 41.857 to 47.748, 2 outside
- `amp_gm_low_input` (fail): 53.5757 uS (at least 100, at most 150) at fast_hot_1v5 vctat=0.3; 2 values from 53.576 to 54.006, 2 outside
- `amp_gm_high_input` (fail): 87.6411 uS (at least 100, at most 150) at slow_cold vctat=0.55
- `loop_pm` (fail): 42.0382 deg (at least 45) at slow_rc_low iload=0; 14 values from 42.038 to 123.1, 1 outside
- `divider_tree_code0` (error): 7 of 7 runs gave no value: at tt, ngspice: error: no -3 dB point for code 0, error: no -3 dB point for code 31; see build/crossings/spec/blk_divider/tt/run.log
- `divider_tree_code31` (error): 7 of 7 runs gave no value: at tt, ngspice: error: no -3 dB point for code 0, error: no -3 dB point for code 31; see build/crossings/spec/blk_divider/tt/run.log

### Every figure

| testbench | crossing | figure | value | limit | met |
|---|---|---|---|---|---|
| main | tt | vout_err_pct | 0.05442 % | at most 10 % | met |
| main | slow_cold | vout_err_pct | 0.548 % | at most 10 % | met |
| main | fast_hot_1v5 | vout_err_pct | 0.9678 % | at most 10 % | met |
| main | slow_hot_1v98 | vout_err_pct | 1.979 % | at most 10 % | met |
| main | fast_cold_1v98 | vout_err_pct | 0.4323 % | at most 10 % | met |
| main | fast_rc_high | vout_err_pct | 4.957 % | at most 10 % | met |
| main | slow_rc_low | vout_err_pct | 1.725 % | at most 10 % | met |
| main | tt | vctat_v | 0.3955 V | 0.3 to 0.55 V | met |
| main | slow_cold | vctat_v | 0.4636 V | 0.3 to 0.55 V | met |
| main | fast_hot_1v5 | vctat_v | 0.3089 V | 0.3 to 0.55 V | met |
| main | slow_hot_1v98 | vctat_v | 0.3403 V | 0.3 to 0.55 V | met |
| main | fast_cold_1v98 | vctat_v | 0.4331 V | 0.3 to 0.55 V | met |
| main | fast_rc_high | vctat_v | 0.306 V | 0.3 to 0.55 V | met |
| main | slow_rc_low | vctat_v | 0.3427 V | 0.3 to 0.55 V | met |
| main | tt | vout_noload_v | 1.201 V | reported | reported |
| main | slow_cold | vout_noload_v | 1.207 V | reported | reported |
| main | fast_hot_1v5 | vout_noload_v | 1.19 V | reported | reported |
| main | slow_hot_1v98 | vout_noload_v | 1.177 V | reported | reported |
| main | fast_cold_1v98 | vout_noload_v | 1.195 V | reported | reported |
| main | fast_rc_high | vout_noload_v | 1.143 V | reported | reported |
| main | slow_rc_low | vout_noload_v | 1.221 V | reported | reported |
| main | tt | tail_vsd_v | 0.9418 V | reported | reported |
| main | slow_cold | tail_vsd_v | 0.3799 V | reported | reported |
| main | fast_hot_1v5 | tail_vsd_v | 0.9514 V | reported | reported |
| main | slow_hot_1v98 | tail_vsd_v | 1.267 V | reported | reported |
| main | fast_cold_1v98 | tail_vsd_v | 1.04 V | reported | reported |
| main | fast_rc_high | tail_vsd_v | 1.459 V | reported | reported |
| main | slow_rc_low | tail_vsd_v | 1.241 V | reported | reported |
| stability | tt | pm_deg (iload=0) | 52.89 deg | at least 45 deg | met |
| stability | tt | pm_deg (iload=2m) | 119.2 deg | at least 45 deg | met |
| stability | slow_cold | pm_deg (iload=0) | 57.84 deg | at least 45 deg | met |
| stability | slow_cold | pm_deg (iload=2m) | 121.9 deg | at least 45 deg | met |
| stability | fast_hot_1v5 | pm_deg (iload=0) | 60.45 deg | at least 45 deg | met |
| stability | fast_hot_1v5 | pm_deg (iload=2m) | 119.6 deg | at least 45 deg | met |
| stability | slow_hot_1v98 | pm_deg (iload=0) | 50.14 deg | at least 45 deg | met |
| stability | slow_hot_1v98 | pm_deg (iload=2m) | 120.1 deg | at least 45 deg | met |
| stability | fast_cold_1v98 | pm_deg (iload=0) | 57.61 deg | at least 45 deg | met |
| stability | fast_cold_1v98 | pm_deg (iload=2m) | 119.3 deg | at least 45 deg | met |
| stability | fast_rc_high | pm_deg (iload=0) | 54.93 deg | at least 45 deg | met |
| stability | fast_rc_high | pm_deg (iload=2m) | 122.9 deg | at least 45 deg | met |
| stability | slow_rc_low | pm_deg (iload=0) | 51.95 deg | at least 45 deg | met |
| stability | slow_rc_low | pm_deg (iload=2m) | 115.1 deg | at least 45 deg | met |
| stability | tt | gm_db (iload=0) | 38.33 dB | at least 10 dB | met |
| stability | tt | gm_db (iload=2m) | 12.75 dB | at least 10 dB | met |
| stability | slow_cold | gm_db (iload=0) | 40.25 dB | at least 10 dB | met |
| stability | slow_cold | gm_db (iload=2m) | 15.1 dB | at least 10 dB | met |
| stability | fast_hot_1v5 | gm_db (iload=0) | 40.45 dB | at least 10 dB | met |
| stability | fast_hot_1v5 | gm_db (iload=2m) | 16.61 dB | at least 10 dB | met |
| stability | slow_hot_1v98 | gm_db (iload=0) | 40.23 dB | at least 10 dB | met |
| stability | slow_hot_1v98 | gm_db (iload=2m) | 12.13 dB | at least 10 dB | met |
| stability | fast_cold_1v98 | gm_db (iload=0) | 36.62 dB | at least 10 dB | met |
| stability | fast_cold_1v98 | gm_db (iload=2m) | 13.52 dB | at least 10 dB | met |
| stability | fast_rc_high | gm_db (iload=0) | 43.81 dB | at least 10 dB | met |
| stability | fast_rc_high | gm_db (iload=2m) | 15.3 dB | at least 10 dB | met |
| stability | slow_rc_low | gm_db (iload=0) | 37.3 dB | at least 10 dB | met |
| stability | slow_rc_low | gm_db (iload=2m) | 12.25 dB | at least 10 dB | met |
| stability | slow_cold | pm_deg (dcode=0, iload=0, pcode=31) | 50.97 deg | at least 45 deg | met |
| stability | slow_cold | gm_db (dcode=0, iload=0, pcode=31) | 39.58 dB | at least 10 dB | met |
| stability | slow_cold | vout_v (dcode=0, iload=0, pcode=31) | 1.108 V | reported | reported |
| stability | slow_cold | pm_deg (dcode=31, iload=0, pcode=0) | 62.56 deg | at least 45 deg | met |
| stability | slow_cold | gm_db (dcode=31, iload=0, pcode=0) | 40.87 dB | at least 10 dB | met |
| stability | slow_cold | vout_v (dcode=31, iload=0, pcode=0) | 1.288 V | reported | reported |
| ptat_gen | tt | idac_ua | 4.51 uA | at least 2.5 uA | met |
| ptat_gen | slow_cold | idac_ua | 3.192 uA | at least 2.5 uA | met |
| ptat_gen | fast_hot_1v5 | idac_ua | 6.348 uA | at least 2.5 uA | met |
| ptat_gen | slow_hot_1v98 | idac_ua | 4.325 uA | at least 2.5 uA | met |
| ptat_gen | fast_cold_1v98 | idac_ua | 4.641 uA | at least 2.5 uA | met |
| ptat_gen | fast_rc_high | idac_ua | 4.485 uA | at least 2.5 uA | met |
| ptat_gen | slow_rc_low | idac_ua | 6.113 uA | at least 2.5 uA | met |
| ptat_gen | tt | idac_line_pct_per_v | 0.4402 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_cold | idac_line_pct_per_v | 0.7379 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_hot_1v5 | idac_line_pct_per_v | 0.6808 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_hot_1v98 | idac_line_pct_per_v | 0.3958 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_cold_1v98 | idac_line_pct_per_v | 0.5118 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_rc_high | idac_line_pct_per_v | 0.3608 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_rc_low | idac_line_pct_per_v | 0.7787 %/V | -1 to 1 %/V | met |
| ptat_gen | tt | iamp_line_pct_per_v | 0.245 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_cold | iamp_line_pct_per_v | 0.4199 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_hot_1v5 | iamp_line_pct_per_v | 0.2898 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_hot_1v98 | iamp_line_pct_per_v | 0.2198 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_cold_1v98 | iamp_line_pct_per_v | 0.2873 %/V | -1 to 1 %/V | met |
| ptat_gen | fast_rc_high | iamp_line_pct_per_v | 0.201 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_rc_low | iamp_line_pct_per_v | 0.3418 %/V | -1 to 1 %/V | met |
| ptat_gen | tt | ictat_line_pct_per_v | 1.321 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | slow_cold | ictat_line_pct_per_v | 2.124 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | fast_hot_1v5 | ictat_line_pct_per_v | 1.105 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | slow_hot_1v98 | ictat_line_pct_per_v | 1.031 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | fast_cold_1v98 | ictat_line_pct_per_v | 1.676 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | fast_rc_high | ictat_line_pct_per_v | 0.8694 %/V | -1 to 1 %/V | met |
| ptat_gen | slow_rc_low | ictat_line_pct_per_v | 1.804 %/V | -1 to 1 %/V | **missed** |
| ptat_gen | tt | i_branch_ua | 2.033 uA | reported | reported |
| ptat_gen | slow_cold | i_branch_ua | 1.477 uA | reported | reported |
| ptat_gen | fast_hot_1v5 | i_branch_ua | 2.796 uA | reported | reported |
| ptat_gen | slow_hot_1v98 | i_branch_ua | 1.928 uA | reported | reported |
| ptat_gen | fast_cold_1v98 | i_branch_ua | 2.11 uA | reported | reported |
| ptat_gen | fast_rc_high | i_branch_ua | 1.97 uA | reported | reported |
| ptat_gen | slow_rc_low | i_branch_ua | 2.72 uA | reported | reported |
| ptat_gen | tt | ictat_ua | 0.9753 uA | reported | reported |
| ptat_gen | slow_cold | ictat_ua | 0.6818 uA | reported | reported |
| ptat_gen | fast_hot_1v5 | ictat_ua | 1.377 uA | reported | reported |
| ptat_gen | slow_hot_1v98 | ictat_ua | 0.9347 uA | reported | reported |
| ptat_gen | fast_cold_1v98 | ictat_ua | 1.005 uA | reported | reported |
| ptat_gen | fast_rc_high | ictat_ua | 0.9753 uA | reported | reported |
| ptat_gen | slow_rc_low | ictat_ua | 1.321 uA | reported | reported |
| ptat_gen | tt | idac_tc_ppm | 1816 ppm/C | reported | reported |
| ptat_gen | slow_cold | idac_tc_ppm | 1789 ppm/C | reported | reported |
| ptat_gen | fast_hot_1v5 | idac_tc_ppm | 1870 ppm/C | reported | reported |
| ptat_gen | slow_hot_1v98 | idac_tc_ppm | 1780 ppm/C | reported | reported |
| ptat_gen | fast_cold_1v98 | idac_tc_ppm | 1877 ppm/C | reported | reported |
| ptat_gen | fast_rc_high | idac_tc_ppm | 1827 ppm/C | reported | reported |
| ptat_gen | slow_rc_low | idac_tc_ppm | 1855 ppm/C | reported | reported |
| ctat_gen | tt | vctat_mv | 395.5 mV | 300 to 550 mV | met |
| ctat_gen | slow_cold | vctat_mv | 463.6 mV | 300 to 550 mV | met |
| ctat_gen | fast_hot_1v5 | vctat_mv | 308.9 mV | 300 to 550 mV | met |
| ctat_gen | slow_hot_1v98 | vctat_mv | 340.3 mV | 300 to 550 mV | met |
| ctat_gen | fast_cold_1v98 | vctat_mv | 433.1 mV | 300 to 550 mV | met |
| ctat_gen | fast_rc_high | vctat_mv | 306 mV | 300 to 550 mV | met |
| ctat_gen | slow_rc_low | vctat_mv | 342.7 mV | 300 to 550 mV | met |
| ctat_gen | tt | headroom_mv | 612.1 mV | reported | reported |
| ctat_gen | slow_cold | headroom_mv | 247.3 mV | reported | reported |
| ctat_gen | fast_hot_1v5 | headroom_mv | 372.9 mV | reported | reported |
| ctat_gen | slow_hot_1v98 | headroom_mv | 840.2 mV | reported | reported |
| ctat_gen | fast_cold_1v98 | headroom_mv | 765.7 mV | reported | reported |
| ctat_gen | fast_rc_high | headroom_mv | 921.8 mV | reported | reported |
| ctat_gen | slow_rc_low | headroom_mv | 771.5 mV | reported | reported |
| ctat_gen | tt | slope_mv_per_k | -0.7491 mV/K | reported | reported |
| ctat_gen | slow_cold | slope_mv_per_k | -0.7481 mV/K | reported | reported |
| ctat_gen | fast_hot_1v5 | slope_mv_per_k | -0.7511 mV/K | reported | reported |
| ctat_gen | slow_hot_1v98 | slope_mv_per_k | -0.7485 mV/K | reported | reported |
| ctat_gen | fast_cold_1v98 | slope_mv_per_k | -0.7513 mV/K | reported | reported |
| ctat_gen | fast_rc_high | slope_mv_per_k | -0.744 mV/K | reported | reported |
| ctat_gen | slow_rc_low | slope_mv_per_k | -0.757 mV/K | reported | reported |
| ctat_gen | tt | dvctat_mv | 4.813 mV | reported | reported |
| ctat_gen | slow_cold | dvctat_mv | 5.333 mV | reported | reported |
| ctat_gen | fast_hot_1v5 | dvctat_mv | 2.677 mV | reported | reported |
| ctat_gen | slow_hot_1v98 | dvctat_mv | 4.036 mV | reported | reported |
| ctat_gen | fast_cold_1v98 | dvctat_mv | 4.586 mV | reported | reported |
| ctat_gen | fast_rc_high | dvctat_mv | 4.714 mV | reported | reported |
| ctat_gen | slow_rc_low | dvctat_mv | 1.798 mV | reported | reported |
| ctat_gen | tt | vctat_line_mv_per_v | 0.327 mV/V | reported | reported |
| ctat_gen | slow_cold | vctat_line_mv_per_v | 0.4234 mV/V | reported | reported |
| ctat_gen | fast_hot_1v5 | vctat_line_mv_per_v | 0.2844 mV/V | reported | reported |
| ctat_gen | slow_hot_1v98 | vctat_line_mv_per_v | 0.2716 mV/V | reported | reported |
| ctat_gen | fast_cold_1v98 | vctat_line_mv_per_v | 0.354 mV/V | reported | reported |
| ctat_gen | fast_rc_high | vctat_line_mv_per_v | 0.2594 mV/V | reported | reported |
| ctat_gen | slow_rc_low | vctat_line_mv_per_v | 0.3033 mV/V | reported | reported |
| ctat_gen | tt | vctat_noise_uvrms | 23.01 uVrms | reported | reported |
| ctat_gen | slow_cold | vctat_noise_uvrms | 18.05 uVrms | reported | reported |
| ctat_gen | fast_hot_1v5 | vctat_noise_uvrms | 29.64 uVrms | reported | reported |
| ctat_gen | slow_hot_1v98 | vctat_noise_uvrms | 27.45 uVrms | reported | reported |
| ctat_gen | fast_cold_1v98 | vctat_noise_uvrms | 19.35 uVrms | reported | reported |
| ctat_gen | fast_rc_high | vctat_noise_uvrms | 26.75 uVrms | reported | reported |
| ctat_gen | slow_rc_low | vctat_noise_uvrms | 30.49 uVrms | reported | reported |
| error_amp | tt | dc_gain_db | 60.34 dB | at least 60 dB | met |
| error_amp | slow_cold | dc_gain_db | 62.01 dB | at least 60 dB | met |
| error_amp | fast_hot_1v5 | dc_gain_db | 51.99 dB | at least 60 dB | **missed** |
| error_amp | slow_hot_1v98 | dc_gain_db | 56.07 dB | at least 60 dB | **missed** |
| error_amp | fast_cold_1v98 | dc_gain_db | 61.69 dB | at least 60 dB | met |
| error_amp | fast_rc_high | dc_gain_db | 46.03 dB | at least 60 dB | **missed** |
| error_amp | slow_rc_low | dc_gain_db | 56.07 dB | at least 60 dB | **missed** |
| error_amp | tt | gm_us | 92.7 uS | 100 to 150 uS | **missed** |
| error_amp | slow_cold | gm_us | 89.31 uS | 100 to 150 uS | **missed** |
| error_amp | fast_hot_1v5 | gm_us | 87.27 uS | 100 to 150 uS | **missed** |
| error_amp | slow_hot_1v98 | gm_us | 92.26 uS | 100 to 150 uS | **missed** |
| error_amp | fast_cold_1v98 | gm_us | 93.66 uS | 100 to 150 uS | **missed** |
| error_amp | fast_rc_high | gm_us | 87.69 uS | 100 to 150 uS | **missed** |
| error_amp | slow_rc_low | gm_us | 92.26 uS | 100 to 150 uS | **missed** |
| error_amp | tt | gm_f3db_mhz | 43.66 MHz | at least 40 MHz | met |
| error_amp | slow_cold | gm_f3db_mhz | 52.81 MHz | at least 40 MHz | met |
| error_amp | fast_hot_1v5 | gm_f3db_mhz | 34.89 MHz | at least 40 MHz | **missed** |
| error_amp | slow_hot_1v98 | gm_f3db_mhz | 34.88 MHz | at least 40 MHz | **missed** |
| error_amp | fast_cold_1v98 | gm_f3db_mhz | 51.84 MHz | at least 40 MHz | met |
| error_amp | fast_rc_high | gm_f3db_mhz | 35.41 MHz | at least 40 MHz | **missed** |
| error_amp | slow_rc_low | gm_f3db_mhz | 34.88 MHz | at least 40 MHz | **missed** |
| error_amp | tt | iq_ua | 9.601 uA | at most 10 uA | met |
| error_amp | slow_cold | iq_ua | 9.184 uA | at most 10 uA | met |
| error_amp | fast_hot_1v5 | iq_ua | 9.828 uA | at most 10 uA | met |
| error_amp | slow_hot_1v98 | iq_ua | 10.19 uA | at most 10 uA | **missed** |
| error_amp | fast_cold_1v98 | iq_ua | 9.31 uA | at most 10 uA | met |
| error_amp | fast_rc_high | iq_ua | 10.29 uA | at most 10 uA | **missed** |
| error_amp | slow_rc_low | iq_ua | 10.19 uA | at most 10 uA | **missed** |
| error_amp | tt | vout_unbiased_peak_v | 0.07997 V | at most 1.26 V | met |
| error_amp | slow_cold | vout_unbiased_peak_v | 0.04676 V | at most 1.26 V | met |
| error_amp | fast_hot_1v5 | vout_unbiased_peak_v | 0.2645 V | at most 1.26 V | met |
| error_amp | slow_hot_1v98 | vout_unbiased_peak_v | 0.1719 V | at most 1.26 V | met |
| error_amp | fast_cold_1v98 | vout_unbiased_peak_v | 0.05531 V | at most 1.26 V | met |
| error_amp | fast_rc_high | vout_unbiased_peak_v | 0.4193 V | at most 1.26 V | met |
| error_amp | slow_rc_low | vout_unbiased_peak_v | 0.1689 V | at most 1.26 V | met |
| error_amp | tt | offset_mv | 0.3467 mV | reported | reported |
| error_amp | slow_cold | offset_mv | 0.2239 mV | reported | reported |
| error_amp | fast_hot_1v5 | offset_mv | 0.573 mV | reported | reported |
| error_amp | slow_hot_1v98 | offset_mv | 0.5203 mV | reported | reported |
| error_amp | fast_cold_1v98 | offset_mv | 0.3133 mV | reported | reported |
| error_amp | fast_rc_high | offset_mv | 0.8556 mV | reported | reported |
| error_amp | slow_rc_low | offset_mv | 0.5203 mV | reported | reported |
| error_amp | tt | vg_unbiased_v | 1.8 V | reported | reported |
| error_amp | slow_cold | vg_unbiased_v | 1.5 V | reported | reported |
| error_amp | fast_hot_1v5 | vg_unbiased_v | 1.5 V | reported | reported |
| error_amp | slow_hot_1v98 | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | fast_cold_1v98 | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | fast_rc_high | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | slow_rc_low | vg_unbiased_v | 1.98 V | reported | reported |
| error_amp | fast_hot_1v5 | dc_gain_db (vctat=0.3) | 47.75 dB | at least 60 dB | **missed** |
| error_amp | fast_rc_high | dc_gain_db (vctat=0.3) | 41.86 dB | at least 60 dB | **missed** |
| error_amp | fast_hot_1v5 | gm_us (vctat=0.3) | 53.58 uS | 100 to 150 uS | **missed** |
| error_amp | fast_rc_high | gm_us (vctat=0.3) | 54.01 uS | 100 to 150 uS | **missed** |
| error_amp | slow_cold | dc_gain_db (vctat=0.55) | 61.97 dB | at least 60 dB | met |
| error_amp | slow_cold | gm_us (vctat=0.55) | 87.64 uS | 100 to 150 uS | **missed** |
| loop | tt | pm_deg (iload=0) | 51.27 deg | at least 45 deg | met |
| loop | tt | pm_deg (iload=2m) | 123.1 deg | at least 45 deg | met |
| loop | slow_cold | pm_deg (iload=0) | 59.53 deg | at least 45 deg | met |
| loop | slow_cold | pm_deg (iload=2m) | 119.4 deg | at least 45 deg | met |
| loop | fast_hot_1v5 | pm_deg (iload=0) | 45.23 deg | at least 45 deg | met |
| loop | fast_hot_1v5 | pm_deg (iload=2m) | 117.5 deg | at least 45 deg | met |
| loop | slow_hot_1v98 | pm_deg (iload=0) | 46.94 deg | at least 45 deg | met |
| loop | slow_hot_1v98 | pm_deg (iload=2m) | 85.67 deg | at least 45 deg | met |
| loop | fast_cold_1v98 | pm_deg (iload=0) | 58.1 deg | at least 45 deg | met |
| loop | fast_cold_1v98 | pm_deg (iload=2m) | 115.6 deg | at least 45 deg | met |
| loop | fast_rc_high | pm_deg (iload=0) | 50.13 deg | at least 45 deg | met |
| loop | fast_rc_high | pm_deg (iload=2m) | 95.8 deg | at least 45 deg | met |
| loop | slow_rc_low | pm_deg (iload=0) | 42.04 deg | at least 45 deg | **missed** |
| loop | slow_rc_low | pm_deg (iload=2m) | 106 deg | at least 45 deg | met |
| loop | tt | gm_db (iload=0) | 37.95 dB | at least 10 dB | met |
| loop | tt | gm_db (iload=2m) | 12.45 dB | at least 10 dB | met |
| loop | slow_cold | gm_db (iload=0) | 38.3 dB | at least 10 dB | met |
| loop | slow_cold | gm_db (iload=2m) | 15.89 dB | at least 10 dB | met |
| loop | fast_hot_1v5 | gm_db (iload=0) | 38.77 dB | at least 10 dB | met |
| loop | fast_hot_1v5 | gm_db (iload=2m) | 13.3 dB | at least 10 dB | met |
| loop | slow_hot_1v98 | gm_db (iload=0) | 38.14 dB | at least 10 dB | met |
| loop | slow_hot_1v98 | gm_db (iload=2m) | 10.06 dB | at least 10 dB | met |
| loop | fast_cold_1v98 | gm_db (iload=0) | 37.34 dB | at least 10 dB | met |
| loop | fast_cold_1v98 | gm_db (iload=2m) | 14.9 dB | at least 10 dB | met |
| loop | fast_rc_high | gm_db (iload=0) | 38.42 dB | at least 10 dB | met |
| loop | fast_rc_high | gm_db (iload=2m) | 10.49 dB | at least 10 dB | met |
| loop | slow_rc_low | gm_db (iload=0) | 38.51 dB | at least 10 dB | met |
| loop | slow_rc_low | gm_db (iload=2m) | 11.77 dB | at least 10 dB | met |
| loop | tt | psrr_db (iload=2m, vdd=1.5) | 28.24 dB | at least 20 dB | met |
| loop | slow_cold | psrr_db (iload=2m, vdd=1.5) | 24.52 dB | at least 20 dB | met |
| loop | fast_hot_1v5 | psrr_db (iload=2m, vdd=1.5) | 30.33 dB | at least 20 dB | met |
| loop | slow_hot_1v98 | psrr_db (iload=2m, vdd=1.5) | 23.89 dB | at least 20 dB | met |
| loop | fast_cold_1v98 | psrr_db (iload=2m, vdd=1.5) | 27.42 dB | at least 20 dB | met |
| loop | fast_rc_high | psrr_db (iload=2m, vdd=1.5) | 22.26 dB | at least 20 dB | met |
| loop | slow_rc_low | psrr_db (iload=2m, vdd=1.5) | 31.75 dB | at least 20 dB | met |
| loop | tt | ugf_mhz (iload=0) | 1.598 MHz | reported | reported |
| loop | tt | ugf_mhz (iload=2m) | 6.298 MHz | reported | reported |
| loop | slow_cold | ugf_mhz (iload=0) | 1.333 MHz | reported | reported |
| loop | slow_cold | ugf_mhz (iload=2m) | 2.239 MHz | reported | reported |
| loop | fast_hot_1v5 | ugf_mhz (iload=0) | 1.704 MHz | reported | reported |
| loop | fast_hot_1v5 | ugf_mhz (iload=2m) | 6.238 MHz | reported | reported |
| loop | slow_hot_1v98 | ugf_mhz (iload=0) | 1.457 MHz | reported | reported |
| loop | slow_hot_1v98 | ugf_mhz (iload=2m) | 16.95 MHz | reported | reported |
| loop | fast_cold_1v98 | ugf_mhz (iload=0) | 1.723 MHz | reported | reported |
| loop | fast_cold_1v98 | ugf_mhz (iload=2m) | 3.324 MHz | reported | reported |
| loop | fast_rc_high | ugf_mhz (iload=0) | 1.338 MHz | reported | reported |
| loop | fast_rc_high | ugf_mhz (iload=2m) | 14.6 MHz | reported | reported |
| loop | slow_rc_low | ugf_mhz (iload=0) | 1.858 MHz | reported | reported |
| loop | slow_rc_low | ugf_mhz (iload=2m) | 11.53 MHz | reported | reported |
| pass_dev | tt | id_ma | 6.697 mA | at least 2 mA | met |
| pass_dev | slow_cold | id_ma | 3.655 mA | at least 2 mA | met |
| pass_dev | fast_hot_1v5 | id_ma | 5.738 mA | at least 2 mA | met |
| pass_dev | slow_hot_1v98 | id_ma | 6.837 mA | at least 2 mA | met |
| pass_dev | fast_cold_1v98 | id_ma | 8.327 mA | at least 2 mA | met |
| pass_dev | fast_rc_high | id_ma | 8.067 mA | at least 2 mA | met |
| pass_dev | slow_rc_low | id_ma | 6.837 mA | at least 2 mA | met |
| pass_dev | tt | cgate_pf | 0.2005 pF | at most 0.52 pF | met |
| pass_dev | slow_cold | cgate_pf | 0.1866 pF | at most 0.52 pF | met |
| pass_dev | fast_hot_1v5 | cgate_pf | 0.1994 pF | at most 0.52 pF | met |
| pass_dev | slow_hot_1v98 | cgate_pf | 0.2009 pF | at most 0.52 pF | met |
| pass_dev | fast_cold_1v98 | cgate_pf | 0.2032 pF | at most 0.52 pF | met |
| pass_dev | fast_rc_high | cgate_pf | 0.2034 pF | at most 0.52 pF | met |
| pass_dev | slow_rc_low | cgate_pf | 0.2009 pF | at most 0.52 pF | met |
| pass_dev | tt | leak_na | 0.4745 nA | reported | reported |
| pass_dev | slow_cold | leak_na | 0.0003029 nA | reported | reported |
| pass_dev | fast_hot_1v5 | leak_na | 729 nA | reported | reported |
| pass_dev | slow_hot_1v98 | leak_na | 71.77 nA | reported | reported |
| pass_dev | fast_cold_1v98 | leak_na | 0.01694 nA | reported | reported |
| pass_dev | fast_rc_high | leak_na | 2037 nA | reported | reported |
| pass_dev | slow_rc_low | leak_na | 71.77 nA | reported | reported |
| divider | tt | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | slow_cold | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | fast_hot_1v5 | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | slow_hot_1v98 | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | fast_cold_1v98 | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | fast_rc_high | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | slow_rc_low | tree_pole_mhz_code0 | no value | at least 12.5 MHz | **no value** |
| divider | tt | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
| divider | slow_cold | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
| divider | fast_hot_1v5 | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
| divider | slow_hot_1v98 | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
| divider | fast_cold_1v98 | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
| divider | fast_rc_high | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
| divider | slow_rc_low | tree_pole_mhz_code31 | no value | at least 12.5 MHz | **no value** |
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
| divider | tt | k_err_pct | no value | reported | **no value** |
| divider | slow_cold | k_err_pct | no value | reported | **no value** |
| divider | fast_hot_1v5 | k_err_pct | no value | reported | **no value** |
| divider | slow_hot_1v98 | k_err_pct | no value | reported | **no value** |
| divider | fast_cold_1v98 | k_err_pct | no value | reported | **no value** |
| divider | fast_rc_high | k_err_pct | no value | reported | **no value** |
| divider | slow_rc_low | k_err_pct | no value | reported | **no value** |
| divider | tt | k_code31 | no value | reported | **no value** |
| divider | slow_cold | k_code31 | no value | reported | **no value** |
| divider | fast_hot_1v5 | k_code31 | no value | reported | **no value** |
| divider | slow_hot_1v98 | k_code31 | no value | reported | **no value** |
| divider | fast_cold_1v98 | k_code31 | no value | reported | **no value** |
| divider | fast_rc_high | k_code31 | no value | reported | **no value** |
| divider | slow_rc_low | k_code31 | no value | reported | **no value** |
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

Rows with no value at some crossing, as the run reported them:

- `divider_tree_code0`: 7 of 7 runs gave no value: at tt, ngspice: error: no -3 dB point for code 0, error: no -3 dB point for code 31; see build/crossings/spec/blk_divider/tt/run.log
- `divider_tree_code31`: 7 of 7 runs gave no value: at tt, ngspice: error: no -3 dB point for code 0, error: no -3 dB point for code 31; see build/crossings/spec/blk_divider/tt/run.log
- `divider_table`: 7 of 7 runs gave no value: at tt, ngspice: error: no -3 dB point for code 0, error: no -3 dB point for code 31; see build/crossings/spec/blk_divider/tt/run.log
- `divider_k31`: 7 of 7 runs gave no value: at tt, ngspice: error: no -3 dB point for code 0, error: no -3 dB point for code 31; see build/crossings/spec/blk_divider/tt/run.log

<!-- end of results -->
