# Design failures

Each entry is a failure met while designing, with its cause and the fix. Bench and
tool failures that could have hidden a design fault are kept here too.

The figures in these notes come from `signoff sim signoff/nukta_rail.toml BENCH --corner
CORNER` runs made while designing, on the schematic netlists unless a note says the core
was extracted. They are not sign-off figures, which are in the README.

## Reference generators

- **Start-up stalled at slow_cold.** The first branch injected through a weak
  NMOS and released before the cascode bias branches were up, so the core sat
  at a few nA. Fixed with a PMOS injector driven by an inverter, injection kept
  below the sense trip point, and a hysteresis stack that doubles the pull-up
  while injecting.
- **Start-up re-engaged during the line sweep at ss, -40 C, 1.98 V.** The
  pull-up current grows with vdd and overtook a sense device of one tenth of
  MN2. The sense device was raised to a quarter of MN2.
- **Start-up branch left 206 nA at fast_hot.** An lvt 2/0.5 injector leaked
  while off. A long series injector stack replaced it.
- **Core supply sensitivity of 7.4 %/V without cascodes.** Cascodes were added,
  and the idac cascode was widened to 40/1 (now 45/1) because it was squeezed at
  1.5 V.
- **ictat supply sensitivity of 7 to 10 %/V.** The lvt PMOS in weak inversion
  has an Early voltage near 13 V. A cascode on its own bias brings it to 1.1 to
  2.1 %/V, still over the 1 %/V block target. Its effect on Vctat is under
  0.4 mV/V.
- **Vctat moved 4 mV/V.** The follower's drain was tied to vdd. A cascode (MC5)
  now sits between them, so the CTAT generator has six NMOS where the paper's
  has four (the follower is two long devices in series).
- **First CTAT topology moved ±30 mV for ±20 % bias.** A diode stack with a
  triode load was replaced by the follower with a mirrored sink, whose
  overdrive cancels the stack's. ±20 % of bias now moves Vctat by about 5 mV.
- **Output noise of 185 uVrms at tt.** Flicker noise of the PTAT core's NMOS
  mirror (10/5 in moderate inversion) gave 175 uVrms alone. The mirror is now
  10/10 with 100 kOhm source resistors, which lowers its gm/I without adding gate
  capacitance on `start`. In the noise testbench at tt, ptat_gen now gives
  55 uVrms of 74.
- **Strong-inversion mirror would not start.** A 7/40 mirror needed 0.85 V on
  `start`, but the sense device released the injector at 0.6 V, and the large
  gate area slowed the node. Source degeneration replaced the long channels,
  and the sense device got its own source resistor.
- **MN1 in triode after the mirror change.** With 0.21 V across it the PTAT
  current fell 11 %. The NMOS cascodes became lvt devices and the cascode bias
  a stack of three long devices.
- **150 kOhm source resistors broke the idac line sensitivity.** At 1.5 V, ff,
  125 C the drop reached 0.42 V and the idac cascode left saturation (3.4 %/V).
  The resistors are 100 kOhm.

## Divider and DAC

- **Feedback tree pole at 7 to 8 MHz (tt).** The first tree used 62 switches of
  W/L 4/0.5 and 5.73 µm resistor strips, which put about 0.9 pF on a tap whose
  Thevenin resistance is 14 to 16 kΩ. Fixed with switches tapered from 0.7 µm at
  the leaves to 3 µm at fb_sense and 2.85 µm strips. The pole is now 12.9 MHz at
  slow_cold, just over the 12.5 MHz rule.
- **Divider table off by the resistor heads.** The kit's res_high_po adds a head
  resistance with no temperature coefficient to every strip, so a table built
  from lengths alone was wrong. The generator computes each strip with the
  model's own formula and keeps the strips short and alike.
- **Sink current 22.68 µA at code 16.** The diode was 0.8 µm a finger short of
  the ratio. The diode width was set to 21.3 µm, giving 23.0 µA.
- **DAC testbench printed placeholders as currents.** A `let` after an `op`
  lands in that analysis' plot and is dropped by the next one, so a failed local
  op printed the vector's initial values. Results now go into vectors made before
  the first analysis, start at -1 and are checked before printing.

## Error amplifier, pass device and compensation

- **Model check failure.** A pfet_01v8 of W/L 0.42/20 stops ngspice at ss (Pclm
  not positive). The device was made 0.42/8.
- **Input pair in triode at ff, 125 C, 0.3 V input.** Standard NMOS loads held
  the first-stage node near 0.6 V. The loads were changed to nfet_01v8_lvt and
  the pair to L = 1 µm. The DC gain at fast_hot is still short (see below).
- **34 mV offset from a cascoded PMOS output in triode.** At ff, 125 C and no
  load vg sits only 0.17 to 0.22 V below vdd. The cascode was dropped and the
  mirror made a standard-threshold pfet_01v8 for its higher intrinsic gain.
- **vout reached 0.82 V during a 1 µs ramp with the amplifier unbiased.** MP2
  and the pass device share a threshold near 1 V and turn on together. A pull-up
  on vg (MPU), a second release device and a small MIM coupling from vdd to the
  sense node were added. The peak is 0.13 V at tt and 0.46 V at fast_hot.
- **Tail current lost at slow_cold with a PTAT bias.** L = 2 µm mirrors lost
  20 % of their current with 0.3 V across the tail, and Gm fell to 68 µS
  (supply rejection 19.9 dB in the loop testbench). The bias mirrors were made
  L = 4 µm, which gives 22.3 dB.
- **Loop gain read 2 dB low at 2 mA.** The first loop testbench had the
  current-injection ratio with the wrong sign. A known-answer check with an
  ideal amplifier caught it. The whole-circuit stability testbench now uses one
  Tian formula, tested against a known loop.

- **Phase margin at no load of 34 to 45 deg in the whole circuit.** The pass
  device's no-load pole (about 0.76 MHz with 100 pF) sits below the 1.2 to
  1.5 MHz unity-gain frequency, and Gm/Cc cannot come down because it sets the
  rejection at 100 kHz. Even an ideal transconductor gave only 41 deg at
  fast_hot. Fixed with a 2 pF MIM from vout to fb_sense inside the divider,
  which adds phase lead and bypasses the tree pole, and with Cc reduced to
  2.6 pF and the amplifier's Gm roll-off moved from 31 to 44 MHz at tt. The
  same capacitor across R2 gave only 45 deg and cut the 2 mA gain margin to
  10.4 dB, because the lead it gives is bounded by (R1 + R2)/R1.
- **Input pair near triode at ff, 125 C with a 0.3 V input.** The lvt PMOS
  threshold falls to about 0.2 V, so the tail sits at 0.54 V against 0.43 V on
  the load diodes, and the DC gain at fast_hot is 46 dB instead of 60. Not fixed
  in this cut. A folded first stage is the candidate.
- **The 46 dB at fast_hot comes from the output pull-up.** With a 0.42 V input
  the pair keeps 0.21 V across it, and the first stage gains 1 dB from tt to
  fast_hot. The loss is in MP2. The pass device holds vg only 0.25 V below vdd
  in the amplifier testbench (0.17 to 0.22 V in the whole circuit with no
  load), and MP2 (4/1, 0.15 V saturation voltage) then has an output
  conductance of 0.42 µS against 0.08 µS at tt. That alone costs 14.6 dB. The
  input pair limits the gain and Gm only near the 0.3 V input, which is where
  the whole circuit runs at fast_hot (Vctat 0.31 V).
- **No resizing reached 60 dB at fast_hot without losing a row.** We tried the
  changes below on the schematic and kept none of them.

  | change | gain tt, slow_cold, fast_hot | what was lost |
  |---|---|---|
  | MP1, MP2 8/1 | 59.9, 61.1, 49.2 dB | 60 dB and the 40 MHz Gm roll-off at tt (38.8 MHz) |
  | MP1, MP2 8/2 | 65.8, 66.6, 49.1 dB | Gm roll-off 26.7 MHz at tt |
  | tail 5.4 µA, second stage 0.9 µA a branch, cross-coupled ratio 0.84, loads at L = 0.4 µm | 67.1, 68.7, 54.3 dB | Gm 31 µS at a 0.3 V input, psrr_100k 19.7 dB at fast_hot |
  | loads, cross-coupled pair and MN1, MN2 at L = 0.25 µm and twice as wide | 58.7, 60.7, 44.9 dB | Gm 63 to 67 µS, psrr_100k 19.8 dB at slow_cold |

  The second stage gives about 43 dB at fast_hot at best. MP2 needs a long,
  wide channel for output resistance at 0.25 V, and its gate area then pulls
  the mirror pole at pg and the Gm roll-off below 40 MHz. The first stage would
  have to give the remaining 17 dB with its pole above 40 MHz. A first stage
  with that much positive feedback loses most of its gain once the pair nears
  triode at the 0.3 V input, so the rejection at fast_hot falls below 20 dB.
  Holding Gm at the 0.3 V input (50 µS) and at slow_cold (88 µS) and the
  40 MHz roll-off at tt, a search over the device sizes found no more than
  47 dB at fast_hot, and none of those points kept 60 dB at tt. A folded first
  stage would keep the pair saturated at 0.3 V, but it would still have to
  carry those 17 dB. It is a new topology and has not been tried.
- **A wider pass device does not buy rejection.** 200 to 250 µm lowered the
  2 mA gain margin to 8 to 10 dB and gained 0.1 dB of rejection at fast_hot, so
  W stays at 150 µm.

## Whole circuit

- **Start-up overshoot to the supply.** On the 1 µs ramp vout peaked at 1.80 V at
  tt with no load (1.59 V at 2 mA, 1.45 V at slow_cold, 1.26 V at fast_hot) before
  it settled. The error amplifier is biased through MN3, which the start-up
  injection turns on 2 to 5 µs before MP3 delivers ictat and ctat_gen charges. In
  that gap MC4 is off and the follower is cut off, so vctat floats on about 20 fF,
  and the gate of MIN couples it to the amplifier's tail with a ratio near 0.7. The
  tail follows fb_sense, so vout, the tail and vctat rose together and the
  amplifier kept opening the pass device until mid came up and MC4 pulled vctat
  down (6.7 µs at tt).
  We added CH, a 22 x 22 µm MIM capacitor (about 1 pF) from vctat to vss in
  ctat_gen. The coupling falls to a few percent, the amplifier holds fb_sense at
  the held vctat, and vout rises with the reference. Vctat now overshoots its final
  value by at most 2 % (fast_hot), and the output peak is its settled value at every
  corner (1.201 V at tt, 1.207 V at slow_cold, 1.193 V at fast_hot).
- **Smaller hold capacitors.** From 50 fF up the output peak was gone in simulation,
  but vctat itself still overshot by 8 to 18 % at 0.3 pF and 2 to 10 % at 0.5 pF,
  and only the slow loop kept vout from following it. 1 pF removes the reference
  overshoot as well.
- **Gain margin after the hold capacitor.** With vctat held, it no longer follows the
  tail above a few MHz, and the gain margin at 2 mA falls by about 1 dB (12.75 to
  11.66 dB at tt, 15.10 to 14.13 dB at slow_cold). The loss hardly depends on the
  value (12.07 dB at 0.2 pF, 11.80 dB at 0.5 pF), so it is the price of holding the
  node rather than of its size.
- **Phase margin of 45.1 deg at dtrim 0.** The lowest tap raises the feedback
  factor, which lifts the unity-gain frequency toward the no-load output pole,
  and there the feed-forward capacitor spans R2 and gives little lead. Cc went
  from 2.6 to 3.2 pF, which gave 52.1 deg at tt and dtrim 0, but a longer Rz
  (15 µm) with it cost 1.5 dB of gain margin at 2 mA. With the hold capacitor in
  ctat_gen the margin at dtrim 0 rose to 53.6 deg while the 2 mA gain margin fell
  to 11.6 dB, so Rz was shortened to 12 µm (12.8 kΩ): 52.0 deg and 12.4 dB at tt.
  Supply rejection at slow_cold fell from 23.9 to 22.3 dB.
- **No row bounded the peak.** The startup row counts only the settling time, so it
  passed while the 1.2 V loads saw the supply. The startup testbench now prints the
  peak of each record, and the startup_peak row holds it to 1.26 V.

## Margins over mismatch and the load range

The figures below come from `signoff sim signoff/nukta_rail.toml` runs of the
testbench that each note names (stability, psrr, iq, dip, load_step, cs_hold), with the
reference core extracted and the other blocks as schematics, on the circuit of the time.
Those of the amplifier resizing are tabulated with their commands in
doc/mismatch_split.md.

- **Adaptive bias through the amplifier's tail.** A replica of the pass device
  first fed its current into the error amplifier's tail, so that Gm rose with the
  load. That closes a second, local loop (vg, replica, tail, vg) whose sign depends
  on the amplifier's offset. Over 20 mismatch samples at 0.5 mA, 4 had an open-loop
  pole in the right half plane (loop gain of 94 dB with its phase at -171 to -179°
  at 10 Hz). The replica current now goes into the compensation network only (the
  MOS part of Rz and the switch for CC2), and nothing from it reaches the amplifier.
- **A 180/0.16 µm pass device for amplifier headroom.** It kept vdd - vg at 0.32 V
  at fast_hot with no load, but at slow_cold and 5 mA it left vg at 0.10 V, and the
  supply rejection there fell to 19.8 dB. The device is 400/0.18 µm: 0.39 V of
  headroom at fast_hot with no load and vg at 0.25 V at slow_cold and 5 mA.
- **Clamp diode forward biased from vout.** The clamp MPD2 on the switch node isw
  first had its body on isw. With isw pulled low by MNF at no load, its
  drain-to-body junction conducted from vout, and miller_comp drew 5.6 µA from vout
  where 2 µA was planned. The quiescent current at the ff process was 75.9 µA. The
  body now sits on vout, and the current is 72.5 µA.
- **Phase margin spread under load (σ 7.7° at tt, 2 mA, dtrim 0).** The mean less
  three σ was 42.8°. Mismatch confined to one block and then to one device group
  (doc/mismatch_split.md) put the spread in the amplifier's diode loads, cross-coupled
  pair and NMOS mirrors, all 0.5 µm long with 0.8 to 2.7 µm² of gate. Their match
  sets the first-stage gain and so the unity-gain frequency. In the drawn core about
  60 fF of wire on x1 and x2 also lowered the internal pole, so the phase margin
  followed the unity-gain frequency sample by sample. The six devices now have twice
  the gate area at the same W/L, and x1 and x2 are routed locally and apart (about
  35 fF each). The mean less three σ is now 59.8° at the worst case.
- **Four times the gate area lowered the nominal margin.** It matched better (UGF σ
  0.37 MHz at tt and 2 mA) but its gate capacitance on x1 and x2 cost 6° of nominal
  phase margin, so twice the area was kept.
- **Rz alone could not narrow the spread under load.** Before the amplifier was
  resized we tried the zero resistor's MOS part at 14, 40 and 72 µm (the last with
  MPD at 48 µm) and RZ at 60 µm. The unity-gain frequency at 2 mA stayed at 5.2 MHz
  and its spread did not change. The narrower MPZ raised the 2 mA margin by 6° but
  cut the gain margin at 0.3 mA to 11.0 dB. Rz stayed as it was.
- **The output follows a recovering supply after a partial dip (not fixed).** In a dip
  to 0.9 to 1.3 V the amplifier stays biased, its input pair is fully steered and it
  rails vg to near 0 V. The power-on hold in error_amp fires only when the
  amplifier's bias collapses, so it covers a dip to 0 V but not a partial one. On the
  1 µs recovery the pass device is still fully on. At no load only about 0.1 mA is
  needed to move 100 pF at 1 V/µs, so vout follows vdd until the output stage, which
  sources at most about 4 µA into 2.6 to 4.5 pF on vg, has brought vg back. We
  tried an ideal feed-forward current into vg (I = C·dvdd/dt): 10 pF met 1.26 V at no
  load, but at 5 mA it turned the pass device off, the output collapsed, and the
  recovery peaked at 1.47 V. A 3 or 10 pF capacitor from vdd to vg loaded the
  amplifier's slew and made the peak worse (1.38 V). A dv/dt detector sinking from
  pg and a 20 µA pulse into vg did not help. A current limit from a third pass
  replica (limit 6 to 11 mA over the corners) held vg at 0.14 V in the dip and
  lowered the worst peaks from 1.41 to 1.36 V at tt and from 1.36 to 1.23 V at
  slow_cold with 5 mA, but a limit above the 5 mA load range cannot stop a
  0.1 mA overshoot, and it was not kept. A detector of a rising output (1 pF from vout
  into 1 MΩ, driving an NMOS that turns on a PMOS pull-up on vg) lowered the tt peak
  with 5 mA from 1.39 to 1.30 V, but at 0.7 V/µs it reached only 0.25 V on its node
  before the output had already risen, and the no-load peak went up to 1.43 V. The fix needs the amplifier to stop winding
  up in dropout (a dropout detector that holds vg near its no-load level), which is
  a change to error_amp and the drawn core. The dip peak rows stay open.
- **The dip post read the output before the dip 0.6 mV high.** Its averaging window
  included the first sample of the dip. The known-answer test caught it, and the
  window now ends before the dip.
- **The dip grid took its corner from the deck's title line,** which names the process
  (ss), not the corner, and the collection stopped on missing runs. The corner is now
  read from the run folder's name.
- **CC2's switched plate floated while MPS was off.** A power-up or a supply dip under
  load left cs near -1 V, and the return to light load switched CC2 back in with that
  charge, pulling vout down by 0.42 to 0.55 V. No row covered it, because every load
  step started from no load. The load_return_undershoot row now does. An lvt diode of
  1/0.5 µm from mid to cs clamped cs, but its leakage near mid tied CC2 back in while
  hot and cost up to 2.2 dB of rejection at fast_hot. The keeper is 0.42/2 µm: the
  rejection holds (21.3 dB worst), and the undershoot after a power-up under load is
  128 mV at slow_cold.
- **An ideal current-source load pumps cs during power-up.** It pulls vout to -2.6 V
  while the supply ramps and leaves cs at -2.9 V, which no real load does. The
  power-up case uses a resistor.

## Recovery from dropout

These notes come from `signoff sim signoff/nukta_rail.toml dip` and `threshold` runs
with `--schematic`, and from copies of their run folders with one netlist line changed,
unless a note says the core was extracted.

- **First detector threshold 3.6 % at tt and 5.1 % at fast_hot.** The detector compares
  a copy of the x1 load current with a multiple k of the x2 copy. We sized k = 3 for a
  +10 mV trip, taking the first stage's loads as weak-inversion diodes. They sit in
  moderate inversion, x1 - x2 moves about twice the input, and the trip came at 25 mV
  on the tap at tt. With k = 1.75 it is 15 mV at tt.
- **Threshold spread of 0.54 % (σ, 3.8 mV on the tap).** Larger detector devices (x1 and
  x2 copies at 3.7 µm², the mirror at 16 and 28 µm²) brought it to 0.46 %. The rest is
  our estimate of the match of the output stage (MP1 to MP2 and MN1 to MN2), which
  sets where the loop regulates while the detector does not see it. No run confined
  the mismatch to those devices. With 8 samples a corner the rows between 1 and 4 % are
  met, but not with three standard deviations on either side (README).
- **The PTAT current overshot by a fifth after a dip.** With only the detector, tt still
  peaked at 1.266 V with no load and slow_cold at 1.291 V. ptat_gen alone, with its
  supply stepped from 1.0 to 1.5 V in 1 µs at slow_cold, went from 2.84 µA in the dip to
  3.88 µA and settled at 3.21 µA. A step from 1.5 to 1.98 V gave only 1.5 %. The NMOS
  mirrors sit in triode at a 1.0 V supply, and we take their gate charge, released as
  they leave it, to be what lifts start. No run isolated that cause. A capacitor from
  vdd to pg (2 and 6 pF) moved the peak by at most 4 mV.
  In the same run 5 pF on start left 4 % and 20 pF none. In the whole circuit 10 pF
  brought the tt dip at 5 mA to 1.249 V, but the start-up took 28.8 µs at slow_cold
  (limit 30 µs). We kept 6 pF (a MOS capacitor) and shortened the injector stack to
  L = 10 µm, so the start-up takes 21.8 µs and both no-load dip rows are met.
- **The DAC's mirror gate is lifted after a dip under 5 mA.** With 240 Ω the rail falls
  to 0.09 V at slow_cold and 0.22 V at tt during a dip to 0.9 to 1.0 V, so fb_force
  falls too and the DAC legs (20 pF of gate) go into triode. On the recovery their gate
  charge lifted idac by up to 40 mV and Isink by a third for about 2 µs, and the loop
  regulated to that: at slow_cold the tap sat at Vctat while vout peaked at 1.37 V. A
  20 pF MOS capacitor on the mirror gates brought tt from 1.277 to 1.205 V and slow_cold
  from 1.336 to 1.303 V.
- **slow_cold at 5 mA still peaks at 1.30 V (not fixed).** We tried, on top of the above:
  an NMOS clamp from vdd holding fb_force up in the dip (gate on the DAC's diode, which
  sits too low at ss and -40 °C to hold anything, 1.319 V); 40 pF on the DAC gate
  (1.269 V); 40 pF with 10 pF on start (1.268 V, start-up too slow); an lvt pull-up
  (1.303 V, no change, because the tap already sits at Vctat). What is left is the
  PTAT current and Vctat, both about 10 mV high on their nodes for 1 to 2 µs while the
  supply recovers. With the hold in place, 2 and 6 pF from vdd to pg (so that pg follows
  the supply up) gave 1.320 and 1.315 V for the 10 µs dip to 1.0 V (1.322 V without),
  in copies of the extracted netlist. The row stays in signoff/pending.
- **A proportional pull-up leaked at regulation.** The detector node as a diode with a
  30/1 lvt mirror into vg gave 1.278 V at tt with no load, and at fast_hot it pulled
  vg up at regulation and moved vout by 10 mV. An lvt switch for the pull-up did the
  same at fast_hot and left a 216 mV undershoot at slow_cold. A 1/0.5 µm standard pull-up
  was too weak (1.275 V at tt). The pull-up is a 4/0.5 µm pfet_01v8, off while its gate
  sits at vdd.
- **The detector was slow once drawn.** The first drawn core put 35 fF of wiring on od
  and 38 fF on oe, which the schematic had no estimate for. With the core extracted the
  dip peaks rose from 1.251 to 1.295 V at tt and from 1.241 to 1.291 V at fast_hot with
  no load. The x1 and x2 copies now carry half the load current (5.25/1.75 µm), and in
  copies of the extracted netlists the peaks fell to 1.255 and 1.248 V. A pair of
  inverters between od and the pull-up gained only 4 to 6 mV more, and copies with a
  short channel (2.52/0.7 µm) gained less, so neither was kept.
- **The pull-up drove a return to light load 200 mV low.** With the reconnection of CC2
  fixed, a return from 5 to 0.1 mA still overshoots by 48 mV at tt, which is past the
  threshold. The unlimited pull-up then took vg to vdd, the pass device turned off, and
  the output fell 150 to 212 mV below its level (load_return_undershoot, extracted core).
  A fixed current limit of 20 or 40 µA kept the undershoot at 133 to 167 mV and raised
  the tt dip peak to 1.30 V. The limit now follows the supply's slope: MOA passes about
  8 µA while vdd is steady, and while vdd rises its gate lags on a 10 pF capacitor, so it
  passes tens of µA. In copies of the extracted netlists the return undershoot fell to
  90 mV at tt and every dip peak but slow_cold at 5 mA stayed under 1.257 V.
- **Short dips keep the pull-up at its steady limit (not fixed).** The limit's gate (arm)
  sits on 10 pF and is pulled down by only 0.2 µA, so it takes about 40 µs to follow the
  supply down. After a dip shorter than that, arm is still above the supply when it
  recovers, MOA stays at its 8 µA steady limit, and the output follows the supply as
  before the detector. The dip grid (`make dips`, doc/dips.md) has its worst cases there
  now: 1.404 V at tt for a dip to 1.1 V lasting 1 µs with no load, 1.381 V at fast_hot and
  1.280 V at slow_cold. A ten times stronger pull-down on arm, with MOA cut to keep the
  steady limit, brought that tt case to 1.286 V but raised the 1 ms dip to 1.270 V (copies
  of the grid's extracted netlists). The rise of the supply can only open the limit as
  far as the fall can close it again, so arm needs a path that follows the supply down
  without a threshold's loss.
- **Fixed by a hold on arm.** A replica of MDA and MSA (MH1, MHS) gives hb1, which follows
  the supply down within a fraction of a µs with no capacitor of its own. A comparator
  (MHP against MHR at 1:4, tail MHT, mirror MHL and MHM into gf against MHG) turns on MHB
  once arm stands some 50 mV above hb1, and MHB pulls arm down with tens of µA. arm then
  follows a falling supply, and the limit opens again when the supply returns after a
  dip of any length. An ideal clamp of arm to hb1 gave 1.256 V for the 1.1 V, 1 µs dip at
  tt, and the comparator 1.259 V, both with MOF at 0.5 µm (copies of the extracted
  netlists). Two diode drops for the reference ran out of headroom at a 1.1 V supply and
  held arm at 0.93 V (1.367 V).
- **The pull-up's threshold voltage set the rest.** After the hold, MOF (pfet_01v8 4/0.5)
  turned on only once od was within 0.3 V of ground, which at a 1.24 V supply came too
  late. An lvt MOF (4/0.5, 2/1, 4/1, 4/2) brought the peaks to 1.22 to 1.25 V, but leaked
  at fast_hot with od 0.1 V below vdd at rest and moved vout by 2.5 to 20 mV, and it
  widened the threshold spread over mismatch. An lvt MOF behind a pair of inverters
  (full gate swing) rang after recoveries at 5 mA, with undershoots to 0.95 V. A wider
  MOF (8 and 16 µm) gained nothing, and L = 0.15 µm leaked 2.8 mV at fast_hot. MOF at
  4/0.25 µm gives 1.247 V at tt, 1.242 V at slow_cold and 1.240 V at fast_hot for the
  worst short dips, with no shift at fast_hot. With the core drawn again, every no-load
  dip in the grid peaks at most 1.26 V (doc/dips.md).
- **Deeper undershoots after some recoveries.** With the limit open after short dips,
  the pull-up now takes vg close to vdd on a recovery from 1.0 to 1.2 V, and the output
  dips below its level by up to about 170 mV for less than 1 µs as the amplifier brings
  vg back (1.035 V at slow_cold after a 1.0 V dip of 10 µs with no load, against 1.18 V
  before, in copies of the grid's run folders with the hold added to the extracted
  netlist before the core was drawn again). The grid had such undershoots before, to
  1.077 V at tt. No row holds the low
  point after a recovery. The settling rows are met.
- **The detector draws 3.6 µA at ff (2 µA planned).** Disconnecting MO1, MO2 and MSA in a
  copy of the extracted iq run at fast_hot lowers the supply current from 75.9 to
  72.3 µA. The copies carry half the load current so that od is fast enough with its
  wiring, and at 0.35 of it the no-load dip peaks rose to 1.264 V at tt. The
  quiescent_current row is met, with 1.1 µA left after the compensation branch's planned
  3 µA.
- **The recovery undershoots at no load.** The pull-up drives vg past its no-load level,
  and with only the divider's 35 µA to discharge 100 pF the output falls to about 1.08 V
  at tt before the amplifier brings vg back. It is within 1 % in under 1 µs, and no row
  bounds the undershoot.

## Compensation switch

CC2 (2.6 pF) is switched in parallel with CC below about 0.6 mA of load by MPS. MPS
has its own gate node, sg. Under load MPU pulls sg up to isw. At light load MNS, a
1/19 copy of the replica current in MND, pulls sg down into about 1 pF (MCS and the
gate of MPS), so MPS turns on over several microseconds. MPS is a regular-threshold
pfet_01v8.

The figures below are from the schematic with the reference core extracted (the other
blocks as schematics), from these runs:

    signoff sim signoff/nukta_rail.toml cs_hold --corner tt,slow_cold,fast_hot --at history=0,1,2,3 --at iload=5m -j 2
    signoff sim signoff/nukta_rail.toml load_step --corner tt,slow_cold,fast_hot -j 2
    signoff sim signoff/nukta_rail.toml stability psrr --corner CORNER -j 2

Before is the previous circuit run by the same commands. The tries were made by running
the decks that these commands wrote again in ngspice, with only the miller_comp
subcircuit changed.

- **CC2 came back with the charge of the heavy phase.** MPS closed within about 0.3 us
  of isw falling, while the load edge was still falling, and cs was wherever the heavy
  phase had left it. On a return vg rises by 0.33 V at tt and 0.39 V at fast_hot and
  carries the floating cs up by as much. After a short hold cs comes back to mid. After
  a long hold (history 1) the keeper and the leakage of MPS have already brought cs to
  mid, and at fast_hot 30 us is already a long hold. In a dip under load (history 3)
  MPK holds cs at mid less a threshold while vg is at 0 V, and the recovery leaves it
  0.15 V above mid. Closing MPS then moved up to 1 pC into vg within a few hundred ns.
  MPS now turns on slowly. While cs is above mid it is the source of MPS, so cs follows
  sg down, at 0.09 to 0.14 V/us at 0.1 mA, and CC2 draws 0.25 to 0.36 uA from vg. cs is
  back at mid 4.5 to 13.4 us after the edge.
  Return overshoot in mV, before and after:

  | return | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | after 30 us at 5 mA (history 0) | 54.8, 49.8 | 48.3, 50.6 | 110.6, 64.3 |
  | after a hold from the operating point (history 1) | 107.7, 49.9 | 121.5, 50.6 | 114.6, 64.6 |
  | after a power-up into 240 Ohm (history 2) | 49.4, 50.4 | 23.1, 51.4 | 116.5, 65.0 |
  | after a dip to 1.2 V at 5 mA (history 3) | 159.3, 49.8 | 22.8, 50.6 | 116.2, 69.8 |
  | load_step, 2 mA | 40.5, 27.3 | 38.8, 27.7 | 58.9, 36.8 |
  | load_step, 5 mA | 54.8, 49.8 | 48.3, 50.6 | 110.6, 64.3 |

- **The first gate drive let sg follow isw down.** An inverter on isw, supplied from
  vout, drove a PMOS from isw to sg. The inverter switches with isw near 0.5 V, below
  the level at which MPS turns on, so sg followed isw down through that PMOS and MPS
  closed as fast as before (97 and 150 mV at tt after histories 1 and 3). The pull-up
  is now MPU, which conducts only while isw or sg is a threshold above its gate.
- **A mirror of the replica current straight onto sg.** With MPU's gate on vout and a
  1/20 copy of the current in MND on sg, the copy sank about 0.8 uA at 5 mA, so sg sat
  at 1.1 V and MPS was partly on under load. On the return the pass current was still
  high and pulled sg down at more than 1 V/us. MNX now enables MNS only while the
  inverter on isw reads light load.
- **The gate alone was too light.** With MNX but no capacitor, the 0.1 to 0.35 uA of
  MNS moved about 0.2 pF of gate at 1 to 2 V/us, MPS passed up to 4.5 uA, and the return
  after history 3 overshot by 136 mV at tt. MCS (0.85 pF) brought it to 52 mV. Without
  MCS the final circuit overshoots by 82 mV at tt and 105 mV at fast_hot after
  history 3.
- **An lvt switch leaks at 125 C.** With MPU's gate on vout, sg stopped at vout plus an
  lvt threshold (1.47 V at fast_hot) while cs would rise to 1.59 V, and the return after
  history 1 overshot by 103 mV at fast_hot. With MPU's gate on cs, sg stays above cs,
  but the lvt MPS still passed about 0.9 uA with its Vsg near zero (92 mV). The
  regular-threshold MPS gives 65 mV. It sees a Vsg of 1.2 V when on, so its on
  resistance stays small beside Rz.
- **The lvt switch also held CC2 partly in under load at fast_hot.** At 1.5 V and 2 mA
  isw reaches only 1.35 V, because the replica runs out of headroom, so the lvt
  MPS had a Vsg of -0.16 V at 125 C and conducted enough to tie CC2 back in at 100 kHz.
  This is the leakage that ruled out the lvt keeper diode above. The psrr deck of
  fast_hot sample 2 gives 21.31 dB with the lvt switch and 24.89 dB with only its type
  changed. Over the 8 samples a corner, before and after:

  | row | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | psrr_100k (dB) | 25.44, 25.45 | 23.33, 23.34 | 21.31, 24.78 |
  | psrr_100k_5ma (dB) | 24.84, 24.86 | 22.79, 22.82 | 21.82, 23.92 |
  | psrr_100k_3sigma (dB) | 24.42, 24.43 | 22.09, 22.10 | 20.18, 24.35 |
  | psrr_100k_5ma_3sigma (dB) | 23.62, 23.66 | 21.43, 21.46 | 20.59, 23.30 |
  | phase_margin_dtrim0 (deg) | 59.27, 60.70 | 65.63, 67.88 | 58.08, 58.57 |
  | gain_margin (dB) | 17.82, 18.03 | 19.92, 19.90 | 19.16, 18.95 |

- **A plate below mid still reconnects within about 1 us.** After a power-up or a dip
  under load at slow_cold, cs sits 0.56 V below mid. MPS's source is then mid, so it
  does not follow sg, and once sg is a threshold below mid, about 12 us after the
  return, cs rises at 0.43 V/us. The undershoot after history 2 is 31 mV at slow_cold
  (128 mV before).
- **The return to no load was near the limit before.** With the load taken to 0 after
  a hold from the operating point (`signoff sim signoff/nukta_rail.toml cs_hold --corner
  tt,slow_cold,fast_hot --at history=1 --at iload=5m --at ireturn=0 -j 2`) the return
  overshot by 134, 147 and 141 mV at tt, slow_cold and fast_hot (the decks of this
  command with the previous miller_comp), and now by 71, 71 and 89 mV. MNS then carries only the no-load current, and cs is back at mid 10 to 43 us
  after the edge (the longest at slow_cold). From 2 us after the edge vout stays within
  3.3 mV of its final level.

## Reference core layout

- **Every device cell came out empty.** The layout script defined its own
  `snap` procedure, which replaced Magic's command of that name, and the kit's
  device generators call it. The GDS held only the wiring. Magic's DRC found
  nothing but n-wells without taps (nwell.4), and LVS found no device. The
  procedure was renamed.
- **No generator for a 1 um res_high_po.** R3 and RS1 to RS3 were first 1 um
  wide, and the kit generator's nearest width, 0.69 um, refuses anything wider.
  The strips were drawn by that generator with its upper width limit lifted,
  which passed both DRC decks and LVS, although 1 um is none of the widths the
  kit draws (0.35, 0.69, 1.41, 2.85 and 5.73 um). The cells moved to 0.69 um
  (R3 101.1 um, RS1 to RS3 202.5 um long), and every strip is now drawn by the
  kit generator with its own limits.
- **Channel 2 overlapped XMC5.** The channel sat 8.3 um above its row, under
  the top of the 10 um fingers of XMC5. No via landed there, so LVS still
  matched. The channel was raised to 12.3 um, and the script now stops when a
  row reaches into its channel.

## Extraction

- **Supply rejection 19.5 dB at slow_cold with the core extracted** (22.4 dB on
  the schematic, 20 dB limit). Removing the extracted capacitors from a copy of
  the netlist one net at a time put the loss on start and pg, about 100 fF to
  many neighbours, with no single coupling worth more than 0.5 dB. Extra
  capacitors on pg, start, iamp or idac in the same copy gave at most 20.2 dB.
  A closer look with an ammeter between the core and the DAC found the path:
  the ripple on the PTAT current at 100 kHz rose from 77 to 264 nA/V, and the
  DAC multiplies it by about 5.8 into R2 (20 kOhm). With the core on a clean
  supply the loop alone gives 23.1 dB, so that current was the whole loss. pg
  follows vdd and start follows vss, and each fF from pg to a net that stays
  near vss, or from start to one that follows vdd, added about 3 nA/V. The
  routing channels and spines had both nets beside the wrong neighbours
  (pg beside start, vcn and ictat, start beside vdd and vcq). The layout script
  now orders its tracks and spines so that pg runs between sr, vcp, d2 and vdd,
  and start between the source nets, ictat, vcn and y. The ripple fell to
  179 nA/V, and the row reads 20.7 dB at slow_cold
  (`signoff sim signoff/nukta_rail.toml psrr --corner slow_cold`, extracted
  core). An M2 plate on vdd under the pg spine and trunks was also tried and
  moved nothing (pg to vss went from 23.6 to 21.4 fF, most of it lies outside
  the wiring that the plate covers), so it was not kept.
- **Phase margin at dtrim 0 fell from 52.0 to 46.2 deg at tt with the core
  extracted**, and the no-load gain margin from 40 to 34 dB at slow_cold. The row
  is met, but not the 50 deg aim.

## Testbenches

- **A trim-end sample gave no stability figure.** The testbench printed a figure only
  with vout within 0.12 V of 1.2 V. At slow_cold, dtrim 0 with ptrim 31 puts vout near
  1.11 V, and new mismatch draws (the overshoot detector added devices) put one sample
  at 1.079 V while it regulated normally. The testbench now asks what the window stood
  for: the amplifier holds its inputs within 30 mV of each other (8 mV worst over those
  samples) and vout lies in the trim procedure's reading range, 0.9 to 1.5 V.

- **Divider block testbench voided.** Its feedback-pole measure looked for a
  3 dB drop from vout to fb_sense, which the feed-forward capacitor from vout to
  fb_sense removes, so the echoed error voided the tap-fraction figures too. The
  measure was dropped. The tree is judged by the whole loop at both dtrim ends and
  its resistance by the divider tree testbench.
- **Trim testbench at 80 s a sample on the schematic, 320 s on the extracted
  core.** Every operating point of the whole macro needs gmin stepping from
  scratch, even 50 mV from a solved point, and a temperature sweep solves each
  point afresh, so the 207 points of a sample cost about 0.4 s each on the
  schematic and 1.5 s on the extracted core (93 samples would have taken CI past
  an hour). One ngspice process, only vout saved, KLU and no direct Newton
  attempt took off little. Seeded with nodesets of every node from a solved
  point at the same codes, Newton converges directly and a sweep of 34 points
  takes 3 to 4 s. The testbench now solves the part from scratch at mid-scale
  and again at its trimmed codes, each in its own process, and seeds the
  process that reads or sweeps at those codes. reltol is 1e-4 there, because at
  the default the seeded and unseeded sweeps differed by up to 0.5 mV; at 1e-4
  they agree within 7 µV. A sample now takes about 33 s at tt.

- **PTAT reference current read as zero.** The ptat_start testbench took its
  running reference from an operating point while the supply source, a PWL,
  was still at 0 V. The source now has a DC value equal to the supply, so the
  reference is the running generator's current.
- **Inner-net probes lost on the extracted core.** With ref_core drawn, main's
  `v(xdut.xloop.xcore.xamp.tail)` is no vector, and ptat_start's `.nodeset` on
  `xdut.xcore.xptat.pg` is a syntax error, so both benches give no figure. The
  extracted core is one flat cell whose nets are named `xamp_tail` and
  `xptat_pg`, and signoff renames a probe to that form only where the path
  starts at the extracted cell's own instance, not inside xdut. main now probes
  the labelled net `xamp_tail`, so it runs on the extracted core only (a
  `--schematic` run of main gives no tail figure). ptat_start sets only
  `start`, a net of ref_core itself, which alone steers the reference operating
  point to the running generator at every corner.
- **The headroom testbench rejected live trim codes.** It first voided any run with
  vout more than 0.12 V from 1.2 V, but the pairs of equal code ends move vout to
  0.93 and 1.43 V while regulating. It now voids only a dead rail (more than 0.3 V
  away).
- **load_reg voided at its end point.** A DC sweep that ended exactly at the upper
  load left the measurement nothing to find there. The sweep now runs one step
  further.

## Model

- **Input sweeps of the core cost 0.4 s a point.** The first amplifier bench swept
  the input with `dc` over a few millivolts at every temperature. With the gain near
  60 dB nearly every point fell back to gmin stepping, and 12 temperatures took
  6 minutes at tt. The bench now solves single operating points with `alter` and
  `op`, which start from the last solution, and picks each input by false position
  on the logarithm of the pass current. Five points a temperature, between 17 and
  70 uA, are enough for the fits, and the model testbench takes 66 s at tt and
  about 2 minutes at slow_cold and fast_hot, where the core runs at two supplies.
- **DAC leg currents missed a fourth-order fit by 1.3e-4.** R2 times Isink is
  0.52 V, so that misfit alone was worth 70 uV. The sweeps taken every 5 C are now
  fitted to sixth order (misfit under 1e-5).
- **R1 and the taps are not quadratic in temperature.** The switch tree leaks at
  125 C, so R1 taken from the currents misses a quadratic by 7.8e-5 while R2 fits
  to 1e-11. The divider terms keep their quadratic temperature coefficients, and
  their fits are accepted up to 2e-4 (about 0.1 mV at the output).
- **DAC noise counted twice.** The divider's noise was first taken with ptat_dac on
  fb_force, so the DAC's current noise reached fb_sense and was counted again as
  divider noise (28 uV at fast_hot against 3.6 uV of thermal noise). The divider's
  noise run now has a noiseless sink of 26 uA on fb_force.
- **Model noise above the transistors (resolved).** At tt the model summed 99.1
  uVrms (ctat_gen 38.5, error_amp 57.6, ptat_dac with the PTAT current 70.8, divider
  3.6), while the noise testbench gave 71.9 uVrms at 2 mA. The model integrated its
  block noise from 0.1 Hz, and the testbench from 100 Hz, which is how both the row and
  the specification's "0.1 to 10 kHz" read. Flicker noise below 100 Hz made the
  difference, most of it in the DAC's share (70.8 against 27.2 uVrms). With the model's
  band set to 100 Hz to 10 kHz it sums 72.7 uVrms at tt (ctat_gen 23.9, error_amp 29.1,
  ptat_dac 62.0, divider 3.6, line_comp 0.5 with lcen high), against 71.9 uVrms from the
  testbench (`signoff sim signoff/nukta_rail.toml model noise --corner tt`, extracted
  core). The thermal noise of res_high_po is right in .noise on both sides.

## Line-voltage compensation

These notes come from `signoff sim signoff/nukta_rail.toml line --at lcen=0,1` and the
line_comp block testbench, with the core extracted.

- **First R4 overcompensated.** Ten 0.35 x 62 µm strips (about 590 kΩ) with the 10:1
  mirror gave 0.205 µA/V, and the slope at tt turned to -0.105 %/V at 2 mA. The slope
  without the branch is +0.24 %/V at tt, +0.34 %/V at slow_cold and +0.29 %/V at fast_hot.
  The strips are now 78 µm (about 740 kΩ), which leaves at most 0.051 %/V in magnitude
  at every corner at 0, 2 and 5 mA (the whole run named in the README).

