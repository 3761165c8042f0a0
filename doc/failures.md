# Design failures

Each entry is a failure met while designing, with its cause and the fix. Bench and
tool failures that could have hidden a design fault are kept here too.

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
- **A wider pass device does not buy rejection.** 200 to 250 µm lowered the
  2 mA gain margin to 8 to 10 dB and gained 0.1 dB of rejection at fast_hot, so
  W stays at 150 µm.

## Testbenches

- **PTAT reference current read as zero.** The ptat_start testbench took its
  running reference from an operating point while the supply source, a PWL,
  was still at 0 V. The source now has a DC value equal to the supply, so the
  reference is the running generator's current.
