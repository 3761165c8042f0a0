# Loop margins over mismatch

The loop's phase margin under load spread far more over mismatch than its nominal value
suggested. At tt, 2 mA and dtrim 0 / ptrim 31 the extracted core gave a nominal 69.5° but
a mean of 65.9° with σ 7.7° over 8 samples, so the mean less three σ fell to 42.8°, under
the specification's 45°. This note traces the spread to its devices and records the sizes
and routing that bring it back.

## Attribution

We ran the stability testbench with mismatch confined to one block, or to one group of
devices inside a block, and left every other device at its nominal model.

- `make mismatch-split` (python3 -m nukta_rail.mismatch_split -j $(MISMATCH_JOBS), 2 jobs
  unless set) writes, for each group, a copy of the leaf netlists in which every kit device
  outside the group is switched to a copy of its model with the mismatch switch at 0. The
  Gaussian draws stay in those copies, multiplied by zero, so a device inside the group
  draws exactly the numbers it draws in a full run.
- It runs mismatch/split.toml, which includes the project's stability testbench at tt,
  dtrim 0 and ptrim 31, 2 mA and no load, with 8 samples (seeds 1 to 8).
- Two checks guard the method. With mismatch on nothing, all 8 samples must be equal. With
  mismatch on everything, every sample must equal the same sample of a plain
  `signoff sim signoff/nukta_rail.toml stability --schematic` run to 1e-9. Both held.
- The runs use the schematic of every block, with its wire load estimates, because the
  groups are cut out of the leaf netlists. The extracted core spreads the phase margin
  more (σ 7.7° against 2.1° at 2 mA), but it spreads the UGF by the same amount (0.79 MHz
  against 0.69 MHz), and in the extracted core the phase margin follows the UGF sample by
  sample. The ranking below therefore holds for the drawn core as well.

Sigma of each figure with mismatch on one block or group, design before the change
(schematic, tt, dtrim 0 / ptrim 31, 8 samples):

| mismatch on | 2 mA UGF (MHz) | 2 mA PM (deg) | 2 mA GM (dB) | no load UGF (MHz) | no load PM (deg) | no load GM (dB) |
|---|---|---|---|---|---|---|
| all | 0.69 | 2.14 | 1.21 | 0.15 | 2.06 | 1.60 |
| ptat_gen | 0.07 | 0.05 | 0.10 | 0.03 | 0.30 | 0.09 |
| startup | 0.00 | 0.01 | 0.10 | 0.00 | 0.09 | 0.08 |
| ctat_gen | 0.01 | 0.04 | 0.11 | 0.00 | 0.09 | 0.08 |
| error_amp | 0.72 | 1.89 | 1.10 | 0.15 | 0.70 | 1.58 |
| pass_dev | 0.03 | 0.63 | 0.43 | 0.06 | 1.66 | 0.78 |
| miller_comp | 0.01 | 0.15 | 0.13 | 0.01 | 0.64 | 0.15 |
| divider | 0.00 | 0.02 | 0.11 | 0.00 | 0.10 | 0.08 |
| ptat_dac | 0.00 | 0.01 | 0.08 | 0.00 | 0.10 | 0.08 |
| cout | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| miller_replica_mirror | 0.01 | 0.10 | 0.11 | 0.01 | 0.48 | 0.20 |
| miller_zero_pmos | 0.00 | 0.13 | 0.08 | 0.01 | 0.37 | 0.15 |
| miller_switch | 0.00 | 0.02 | 0.11 | 0.00 | 0.08 | 0.07 |
| miller_switch_sense | 0.00 | 0.01 | 0.08 | 0.00 | 0.10 | 0.08 |
| miller_passives | 0.00 | 0.02 | 0.11 | 0.00 | 0.10 | 0.07 |
| pass_main | 0.01 | 0.03 | 0.14 | 0.00 | 0.18 | 0.08 |
| pass_replica | 0.02 | 0.64 | 0.42 | 0.06 | 1.71 | 0.76 |
| pass_switch_replica | 0.00 | 0.02 | 0.12 | 0.00 | 0.09 | 0.08 |
| amp_input_pair | 0.01 | 0.04 | 0.10 | 0.00 | 0.06 | 0.05 |
| amp_tail_bias | 0.10 | 0.06 | 0.13 | 0.02 | 0.07 | 0.06 |
| amp_diode_loads | 0.52 | 1.22 | 0.70 | 0.11 | 0.36 | 0.88 |
| amp_cross_pair | 0.37 | 1.13 | 0.71 | 0.08 | 0.39 | 1.02 |
| amp_nmos_mirrors | 0.30 | 0.46 | 0.34 | 0.06 | 0.15 | 0.32 |
| amp_cascodes | 0.02 | 0.02 | 0.11 | 0.00 | 0.09 | 0.08 |
| amp_output_mirror | 0.10 | 0.21 | 0.09 | 0.02 | 0.10 | 0.17 |
| amp_power_on | 0.00 | 0.01 | 0.08 | 0.00 | 0.09 | 0.08 |

The sums of squares add up to the whole within the sample noise (0.73 MHz against 0.69 MHz
for the UGF at 2 mA, for example), so the groups act nearly independently. The gain margin moves by about 0.1 dB for any small change, so a group with a gain margin
σ near 0.1 dB and nothing else adds no real spread.

The error amplifier sets almost all of the UGF spread, and within it three groups do:
the diode loads ML1/ML2, the cross-coupled pair MX1/MX2 and the NMOS mirrors MN1/MN2. The
first-stage gain goes as 1/(1 - gm(MX)/gm(ML)) with a ratio of 0.55, so the match of MX to
ML is amplified, and MN to ML sets the output current. All six devices were 0.5 µm long
with 0.8 to 2.7 µm² of gate. At no load the pass device's replica (MXREP in pass_dev) is
the largest single source of phase margin spread (σ 1.7°) through the zero resistor's
bias, and the miller_comp replica mirror MND/MNM follows (σ 0.5°). The input pair, the
tail and the cascodes do not matter.

## Changes

- **Sizes.** ML1/ML2, MX1/MX2 and MN1/MN2 of error_amp were doubled in gate area at the same
  W/L and length ratio: 4.2/0.7, 2.31/0.7 and 7.56/0.7 instead of 3/0.5, 1.65/0.5 and
  5.4/0.5. A fourfold area (6/1, 3.3/1, 10.8/1) matched better (UGF σ 0.37 MHz at tt,
  2 mA) but its gate capacitance on x1 and x2 lowered the nominal phase margin to 71.7°,
  against 77.7° for the twofold area, which leaves the larger margin after three σ.
- **Routing.** In the drawn core x1 and x2 ran side by side for 170 µm on channel 3 from
  the spines at the left to the input pair, which put about 60 fF on each and 26 fF
  between them. Their spines and that of apg now stand beside the input pair, the amplifier's
  NMOS half is placed after ctat_gen in its row so that it sits under its PMOS half, and
  the tracks of x1 and x2 are no longer neighbours. Each now carries about 35 fF. With the
  old sizes this alone raised the nominal phase margin at tt, 2 mA, dtrim 0 from 69.5°
  to 77.0°.
- miller_comp is unchanged. Its groups are second order at 2 mA, and MXREP, the first
  source at no load, belongs to pass_dev.

Every current ratio is kept, so the bias currents and the quiescent current stay as they
were. DRC, LVS and the core's own row pass (`signoff run signoff/ref_core.toml -j 2`).

## Results

Before and after, from the extracted core with the schematic outer blocks:
`signoff sim signoff/nukta_rail.toml stability --corner tt,slow_cold,fast_hot --at
iload=0,2m,5m --at dcode=D --at pcode=P -j 2` for each code pair, 8 samples (seeds 1 to 8),
tabulated by `python3 -m nukta_rail.mismatch_split --spread FOLDER`. The left four columns
are the design before the change, the right four after.

Phase margin (deg):

| corner | load | dtrim/ptrim | nominal | mean | sigma | min | nominal | mean | sigma | min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0/31 | 62.98 | 61.19 | 3.12 | 54.93 | 65.47 | 64.47 | 1.53 | 62.17 |
| tt | 0 | 16/16 | 69.91 | 68.18 | 2.91 | 62.34 | 71.93 | 71.00 | 1.39 | 68.78 |
| tt | 0 | 31/0 | 74.26 | 72.69 | 2.65 | 67.41 | 76.00 | 75.08 | 1.33 | 72.86 |
| tt | 2 mA | 0/31 | 69.45 | 65.90 | 7.71 | 51.26 | 77.70 | 76.20 | 3.76 | 70.77 |
| tt | 2 mA | 16/16 | 73.02 | 69.19 | 8.26 | 53.71 | 81.83 | 80.28 | 4.14 | 74.35 |
| tt | 2 mA | 31/0 | 75.08 | 71.12 | 8.50 | 55.30 | 84.33 | 82.67 | 4.65 | 75.74 |
| tt | 5 mA | 0/31 | 70.75 | 67.40 | 7.45 | 53.25 | 78.74 | 77.35 | 3.56 | 72.07 |
| tt | 5 mA | 16/16 | 74.41 | 70.80 | 8.00 | 55.81 | 82.96 | 81.52 | 3.96 | 75.73 |
| tt | 5 mA | 31/0 | 76.59 | 72.85 | 8.23 | 57.53 | 85.57 | 84.02 | 4.48 | 77.23 |
| slow_cold | 0 | 0/31 | 71.86 | 69.92 | 2.94 | 64.29 | 72.39 | 71.07 | 2.01 | 68.23 |
| slow_cold | 0 | 16/16 | 79.38 | 77.43 | 2.89 | 71.95 | 79.78 | 78.43 | 2.01 | 75.41 |
| slow_cold | 0 | 31/0 | 84.62 | 82.74 | 2.81 | 77.46 | 84.93 | 83.60 | 1.98 | 80.54 |
| slow_cold | 2 mA | 0/31 | 77.54 | 74.32 | 6.53 | 61.96 | 79.87 | 78.26 | 4.12 | 72.18 |
| slow_cold | 2 mA | 16/16 | 81.70 | 78.25 | 7.08 | 65.15 | 83.92 | 82.27 | 4.64 | 75.32 |
| slow_cold | 2 mA | 31/0 | 85.89 | 82.76 | 7.11 | 70.03 | 87.94 | 86.34 | 5.08 | 78.35 |
| slow_cold | 5 mA | 0/31 | 78.48 | 75.46 | 6.28 | 63.63 | 80.74 | 79.27 | 3.92 | 73.27 |
| slow_cold | 5 mA | 16/16 | 83.84 | 80.97 | 6.48 | 69.26 | 85.86 | 84.37 | 4.42 | 77.38 |
| slow_cold | 5 mA | 31/0 | 94.89 | 93.52 | 5.13 | 85.87 | 96.17 | 94.65 | 4.92 | 86.37 |
| fast_hot | 0 | 0/31 | 61.58 | 60.92 | 1.25 | 58.76 | 62.25 | 61.81 | 0.67 | 60.80 |
| fast_hot | 0 | 16/16 | 65.26 | 65.03 | 0.63 | 64.23 | 65.51 | 65.14 | 0.56 | 64.31 |
| fast_hot | 0 | 31/0 | 67.73 | 67.28 | 0.78 | 66.12 | 68.12 | 67.65 | 0.70 | 66.30 |
| fast_hot | 2 mA | 0/31 | 85.67 | 83.60 | 4.71 | 75.00 | 89.22 | 88.67 | 1.37 | 86.73 |
| fast_hot | 2 mA | 16/16 | 91.85 | 89.54 | 4.80 | 80.55 | 95.95 | 95.18 | 1.67 | 93.03 |
| fast_hot | 2 mA | 31/0 | 90.57 | 87.91 | 6.52 | 76.70 | 95.44 | 94.79 | 2.23 | 91.35 |
| fast_hot | 5 mA | 0/31 | 87.31 | 85.48 | 4.38 | 77.47 | 90.64 | 90.19 | 1.24 | 88.49 |
| fast_hot | 5 mA | 16/16 | 93.49 | 91.43 | 4.50 | 82.95 | 97.35 | 96.71 | 1.50 | 94.89 |
| fast_hot | 5 mA | 31/0 | 92.58 | 90.04 | 6.17 | 79.41 | 97.08 | 96.54 | 2.08 | 93.44 |

Gain margin (dB):

| corner | load | dtrim/ptrim | nominal | mean | sigma | min | nominal | mean | sigma | min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0/31 | 21.28 | 20.58 | 2.26 | 16.81 | 24.17 | 24.00 | 1.59 | 21.30 |
| tt | 0 | 16/16 | 22.13 | 21.44 | 2.23 | 17.74 | 24.95 | 24.80 | 1.54 | 22.19 |
| tt | 0 | 31/0 | 22.78 | 22.10 | 2.18 | 18.48 | 25.56 | 25.37 | 1.55 | 22.71 |
| tt | 2 mA | 0/31 | 17.82 | 17.14 | 1.47 | 14.73 | 19.19 | 19.02 | 0.97 | 17.60 |
| tt | 2 mA | 16/16 | 18.02 | 17.34 | 1.47 | 14.92 | 19.39 | 19.20 | 0.94 | 17.82 |
| tt | 2 mA | 31/0 | 17.98 | 17.32 | 1.44 | 14.95 | 19.35 | 19.16 | 0.96 | 17.72 |
| tt | 5 mA | 0/31 | 20.54 | 19.82 | 1.46 | 17.34 | 21.74 | 21.52 | 0.87 | 20.33 |
| tt | 5 mA | 16/16 | 20.72 | 20.02 | 1.48 | 17.51 | 21.93 | 21.73 | 0.88 | 20.53 |
| tt | 5 mA | 31/0 | 20.64 | 19.94 | 1.45 | 17.50 | 21.87 | 21.65 | 0.89 | 20.40 |
| slow_cold | 0 | 0/31 | 22.60 | 21.93 | 2.39 | 18.28 | 23.56 | 23.40 | 1.86 | 20.22 |
| slow_cold | 0 | 16/16 | 23.40 | 22.76 | 2.36 | 19.23 | 24.31 | 24.17 | 1.85 | 21.01 |
| slow_cold | 0 | 31/0 | 24.09 | 23.47 | 2.34 | 20.00 | 24.97 | 24.83 | 1.84 | 21.62 |
| slow_cold | 2 mA | 0/31 | 21.23 | 20.54 | 1.56 | 18.08 | 21.18 | 20.99 | 1.08 | 19.56 |
| slow_cold | 2 mA | 16/16 | 21.61 | 20.93 | 1.59 | 18.41 | 21.61 | 21.42 | 1.11 | 19.93 |
| slow_cold | 2 mA | 31/0 | 22.10 | 21.54 | 1.53 | 19.23 | 22.14 | 21.96 | 1.19 | 20.27 |
| slow_cold | 5 mA | 0/31 | 23.91 | 23.16 | 1.59 | 20.52 | 23.74 | 23.51 | 1.03 | 22.22 |
| slow_cold | 5 mA | 16/16 | 24.52 | 23.88 | 1.60 | 21.28 | 24.52 | 24.25 | 1.15 | 22.64 |
| slow_cold | 5 mA | 31/0 | 27.32 | 27.20 | 1.57 | 25.31 | 27.39 | 27.11 | 1.59 | 24.84 |
| fast_hot | 0 | 0/31 | 28.95 | 28.22 | 1.54 | 25.73 | 30.64 | 30.64 | 0.89 | 29.37 |
| fast_hot | 0 | 16/16 | 29.19 | 28.82 | 1.39 | 26.56 | 31.31 | 31.06 | 0.90 | 29.73 |
| fast_hot | 0 | 31/0 | 29.53 | 28.72 | 1.67 | 25.95 | 31.45 | 31.14 | 0.82 | 29.98 |
| fast_hot | 2 mA | 0/31 | 19.81 | 19.15 | 1.00 | 17.53 | 20.68 | 20.34 | 0.55 | 19.64 |
| fast_hot | 2 mA | 16/16 | 18.99 | 18.53 | 0.94 | 16.96 | 20.08 | 19.77 | 0.61 | 19.01 |
| fast_hot | 2 mA | 31/0 | 18.91 | 18.32 | 0.98 | 16.66 | 19.65 | 19.57 | 0.60 | 18.76 |
| fast_hot | 5 mA | 0/31 | 21.67 | 21.26 | 0.83 | 19.86 | 22.19 | 22.10 | 0.44 | 21.58 |
| fast_hot | 5 mA | 16/16 | 21.01 | 20.64 | 0.82 | 19.34 | 21.76 | 21.55 | 0.53 | 20.88 |
| fast_hot | 5 mA | 31/0 | 21.03 | 20.47 | 0.79 | 19.14 | 21.60 | 21.31 | 0.47 | 20.67 |

Every case meets its margin by three σ after the change. The least phase margin, mean
less three σ, is now 59.8° at fast_hot, no load, dtrim 0, where the nominal is lowest and
σ is 0.7°. The least gain margin is 16.1 dB at tt, 2 mA, dtrim 0. Before the change they
were 42.8° and 12.7 dB, both at tt, 2 mA, dtrim 0. The nominal UGF under load fell by
about 13 % with the longer devices (5.36 to 4.67 MHz at tt, 2 mA, dtrim 0). The samples
use the same seeds in both designs, but the new device order draws different numbers, so
a single sample cannot be compared across the two.

Supply rejection at 100 kHz and 1.5 V, same runs with `psrr --corner tt,slow_cold,fast_hot
--at iload=2m,5m`, and 20 samples at slow_cold and fast_hot after the change, where the
margin is close (left: before, right: after):

| corner | load | samples | mean | sigma | min | samples | mean | sigma | min | mean - 3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 mA | 8 | 26.90 | 0.74 | 25.98 | 8 | 26.22 | 0.60 | 25.44 | 24.41 |
| tt | 5 mA | 8 | 26.29 | 0.77 | 25.29 | 8 | 25.64 | 0.68 | 24.83 | 23.61 |
| slow_cold | 2 mA | 8 | 24.50 | 0.93 | 23.32 | 20 | 24.24 | 0.83 | 22.14 | 21.75 |
| slow_cold | 5 mA | 8 | 23.93 | 0.94 | 22.68 | 20 | 23.73 | 0.86 | 21.57 | 21.14 |
| fast_hot | 2 mA | 8 | 22.51 | 0.60 | 21.53 | 20 | 22.31 | 0.60 | 21.05 | 20.50 |
| fast_hot | 5 mA | 8 | 23.01 | 0.61 | 21.97 | 20 | 22.98 | 0.61 | 21.76 | 21.16 |

The rejection spread is not set by the amplifier's matching and did not change. The least
case, fast_hot at 2 mA, keeps 0.5 dB over the specification's 20 dB after three σ. At tt
it lost 0.7 dB with the lower UGF.

Loads between the goal points, after the change (`stability --corner
tt,slow_cold,fast_hot --at iload=0.3m,0.6m,1m`, mid-scale codes, 8 samples), keep the
margins as well. The phase margin spreads most at 0.6 mA, where the replica current crosses
the threshold that switches CC2 (σ 13.6° at slow_cold, mean less three σ 61.9°). The gain
margin is least there at tt (mean less three σ 12.4 dB).

With the new sizes, the split gives at tt, dtrim 0 / ptrim 31 (schematic, 8 samples):

| mismatch on | 2 mA UGF (MHz) | 2 mA PM (deg) | 2 mA GM (dB) | no load UGF (MHz) | no load PM (deg) | no load GM (dB) |
|---|---|---|---|---|---|---|
| all | 0.38 | 1.60 | 0.73 | 0.09 | 2.03 | 1.19 |
| ptat_gen | 0.07 | 0.05 | 0.17 | 0.02 | 0.28 | 0.09 |
| error_amp | 0.40 | 1.42 | 0.66 | 0.09 | 0.49 | 0.96 |
| pass_dev | 0.02 | 0.55 | 0.39 | 0.04 | 1.75 | 0.75 |
| miller_comp | 0.00 | 0.14 | 0.07 | 0.01 | 0.60 | 0.20 |
| amp_input_pair | 0.01 | 0.06 | 0.12 | 0.00 | 0.08 | 0.07 |
| amp_tail_bias | 0.08 | 0.06 | 0.18 | 0.02 | 0.09 | 0.10 |
| amp_diode_loads | 0.29 | 0.91 | 0.46 | 0.06 | 0.35 | 0.62 |
| amp_cross_pair | 0.21 | 0.89 | 0.45 | 0.05 | 0.33 | 0.68 |
| amp_nmos_mirrors | 0.19 | 0.38 | 0.28 | 0.04 | 0.16 | 0.28 |
| amp_cascodes | 0.01 | 0.01 | 0.11 | 0.00 | 0.06 | 0.07 |
| amp_output_mirror | 0.09 | 0.23 | 0.17 | 0.02 | 0.10 | 0.17 |

The three resized groups fell to 0.55 to 0.63 of their former UGF σ, and the amplifier's
UGF σ at 2 mA from 0.72 to 0.40 MHz. The largest no-load source is still pass_dev's
replica MXREP (1.33/0.18), whose area is under a quarter of a square micron.

## Other rows

After the change the quiescent current is 75.7 µA at fast_hot (75.9 µA before), and
`signoff sim signoff/nukta_rail.toml iq main line load_step startup noise --corner
tt,slow_cold,fast_hot` meets every row of those benches: output error at most 1.12 % (fast_hot),
line regulation 0.32 %/V, start-up 16.2 µs, noise 80.9 µVrms, load-step undershoot
50.9 mV and start-up peak 1.208 V, all from the extracted core. The model testbench meets
its agreement row (0.60 mV at fast_hot), and the PTAT start-up testbench, with 10 samples a
corner, settles within 13.8 µs and leaves at most 133 nA in the start-up branch.

The trim testbench ran with 10 samples a corner instead of the row's 30
(`signoff sim signoff/nukta_rail.toml trim --corner tt,slow_cold,fast_hot --samples 10`).
The trimmed error is at most 1.33 % (slow_cold) and the box temperature coefficient 85.1
ppm/°C at tt, where its row is held. At slow_cold it is 99.7 ppm/°C, against 100.1 ppm/°C
for the design before the change, so the change leaves it where it was.
