Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer worked concrete
cases by hand against the requirements and the plan and reported only faults with a
failing case. A second reading of the plan and the specification added the last two
rows. The plan was changed for every row, and the table keeps the case, the fix and
what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A pfet_01v8 input pair or PTAT pair needs a diode drop near 1.1 V (1.23 V at ss and
       -40 C), so at 1.5 V the pair's common-mode ceiling falls below Vctat and the loop stops.
     - blocking
     - Input pair and PTAT pair are pfet_01v8_lvt. The pass device stays pfet_01v8 and is
       sized at ss, -40 C and 1.5 V.
     - main_corners at slow_cold and -40 C. The main testbench prints Vctat and the tail
       source-drain voltage.
   * - A nulling zero placed at the no-load output pole keeps the loop gain flat above it,
       and at 2 mA the crossover moves past the mirror poles (PM 8 to 44 deg).
     - blocking
     - Gm·β·Rz below one, zero near the unity-gain frequency, 35 µA no-load pass current
       and internal poles above 40 MHz. 2 mA is checked as well as no load. The built
       circuit has Cc 3.2 pF with Rz 12.8 kΩ and a 2 pF feed-forward capacitor from vout to
       the tap, because the no-load pole alone left 34 to 42 deg.
     - phase_margin and gain_margin at 0 and 2 mA at every corner. The stability testbench
       also prints the unity-gain frequency.
   * - Taps on the low side of R1 cannot be reached, since k = Vctat/Vfb stays above 0.73.
       Equal tap resistors give unequal output steps, so a fixed-step trim misses by up to 2.3 %.
     - serious
     - Vctat 0.38 to 0.45 V, taps in the top third of R1 at k = A/(Vout - P) for equal
       0.78 % output steps, and the trim procedure reads the divider's own k table.
     - The divider block testbench checks k against the table. The trim testbench runs the
       procedure with that table at every corner and mismatch sample.
   * - The first supply-rejection estimate took 20·log of the UGF ratio and ignored the pass
       device in triode at 1.5 V and 2 mA, which gives 19.4 to 20.2 dB against a 20 dB limit.
     - serious
     - The UGF was to reach 2.4 MHz at tt and 2 MHz at slow_cold. That target was later
       dropped (see the trim-end rows below), and the rejection is held by its row.
     - psrr_100k at 1.5 V at every corner.
   * - Line regulation left out the amplifier's finite gain. One gain stage gives 0.64 to
       0.78 %/V on its own and about 1.1 %/V in total.
     - serious
     - Error amplifier DC gain of at least 60 dB from a moderate first stage and a push-pull
       second stage.
     - line_regulation at every corner. The error amplifier block testbench prints DC gain
       and offset.
   * - At 0.5 µA a branch the PTAT path alone gives 61 µVrms, and the DAC gate area needed
       at a 0.5 µA feed would slow start-up past 30 µs.
     - serious
     - 2 µA a branch in the PTAT generator, an idac copy of at least 2.5 µA into a DAC of
       ratio six or less with long channels.
     - output_noise at every corner with the contribution of each block printed, and
       startup at slow_cold on the 1 µs ramp.
   * - Settling counted from the pin crossing 1.5 V cannot be measured at slow_cold, where
       the pin behind 1 Ω never reaches 1.5 V.
     - serious
     - The start time is taken from the ramp itself, t0 = t_ramp·min(1, 1.5 V/vdd).
     - startup and ptat_startup give a figure at slow_cold. The settling helper has a
       known-answer test.
   * - Every tree switch sits at Vctat with body bias, where a minimum-length NMOS at ss,
       -40 C and 1.5 V is at threshold and five in series put a pole near the UGF.
     - minor
     - NMOS-led switches (nfet_01v8_lvt or L of at least 0.5 µm) sized for a tree pole of at
       least five times the UGF at slow_cold.
     - The own rows phase_margin_dtrim0 and phase_margin_dtrim31 run the whole loop with
       the tree at both ends at every corner, slow_cold included, and the crossings run
       repeats them at slow_cold. The divider tree testbench prints the tree resistance.
   * - Sizing the pass device at ss and 125 C misses 2 mA at -40 C, where a 1 V threshold
       leaves less gate drive.
     - minor
     - Sized at ss, -40 C and 1.5 V with the gate at 0.1 V.
     - main_corners and line_regulation at slow_cold and 2 mA. The pass device block
       testbench prints the current at that point.
   * - A start-up branch that fires only on a fast supply edge leaves the rail dead on the
       1 ms ramp. The start-up rows then compare the output and the PTAT current with their
       own dead final values and pass.
     - serious
     - The start-up testbenches hold the final output within 10 % of 1.2 V and the final
       PTAT current within 20 % of the running generator's current. Otherwise the settling
       figure is the whole record after t0, which fails the row.
     - startup and ptat_startup at both ramps. The post-processing has a test with a dead
       trace.
   * - The trimmed-error row is bound with the extracted core, but only the core's own
       configuration simulates the extracted netlist. A drawn core with no wire loads would
       also run the loop rows with no wiring at all.
     - serious
     - Once ref_core is drawn, the whole-circuit testbenches include its extracted netlist,
       trim first. Until then every run with the schematic core keeps its estimated wire
       loads.
     - Listed in signoff/pending under ref_core_layout until the layout exists.

Review of the first circuit
---------------------------

The first circuit met every locked row. A reading of its netlists and waveforms at the
three corners found the cases below, which no row showed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - On the 1 µs ramp at tt with no load, vout peaked at 1.80 V before it settled
       (1.59 V at 2 mA, 1.45 V at slow_cold). The settling row passed.
     - serious
     - The amplifier is biased from `start` before ctat_gen has current, so Vctat floated
       and followed the amplifier's tail through the input gate. A 1 pF MIM capacitor from
       Vctat to vss (CH in ctat_gen) holds it, and vout rises with the reference.
     - The own row startup_peak (at most 1.26 V) at every corner, both ramps, 0 and 2 mA.
       The peak measurement has known-answer, both-order and garbled-input tests.
   * - With dtrim at 0 and no load the phase margin was 45.1 deg at tt, 0.1 deg from the
       limit before mismatch or extraction.
     - serious
     - Cc raised from 2.6 to 3.2 pF and Rz trimmed to 12.8 kΩ. On the schematic dtrim 0
       keeps 52.0 deg at tt and more elsewhere, with at least 12.4 dB at 2 mA. With the
       core extracted it keeps 46.1 deg at tt (the whole sign-off run in CI on commit e2cd629),
       which meets the row but not the 50 deg aim.
     - The own rows phase_margin_dtrim0, phase_margin_dtrim31, gain_margin_dtrim0 and
       gain_margin_dtrim31 at every corner, 0 and 2 mA, each dtrim end paired with the
       opposite ptrim end.
   * - The trimmed-error and PTAT start-up rows named no corners, so their samples ran at tt
       only and a stand-in check judged the other corners.
     - serious
     - The rows name tt, slow_cold and fast_hot, and the stand-in check is gone.
     - output_error_trimmed and ptat_startup with their samples at every corner.
   * - The error amplifier's DC gain is 46 dB at fast_hot against 60 dB planned, and the
       no-load UGF at slow_cold is 1.28 MHz against 2 MHz planned.
     - minor
     - Neither was restored. At ff and 125 C the output pull-up MP2 has about 0.25 V
       across it, and three resizing attempts lost psrr_100k or the 40 MHz roll-off (design
       failures). The gain target came from the line budget, and line_regulation is met at
       0.32 %/V worst. A higher UGF would cost the dtrim 0 margin. psrr_100k was met at
       slow_cold with the lower UGF on the schematic (22.4 dB). With the core extracted it
       first read 19.5 dB, and after the core's routing order was changed for it (design
       failures) 20.7 dB. The crossings run lists the gain as a missed block target, open.
     - line_regulation, output_error_trimmed and psrr_100k at every corner, and the
       crossings run.
   * - miller_comp tied the nulling resistor's body to vout, while the drawn poly sits over
       the substrate.
     - minor
     - The cell has a vss pin and the body goes there.
     - phase_margin, gain_margin and the trim-end rows.

Review of the plan for the drawn core
-------------------------------------

The plan for drawing the core, the model and the planted faults was read against the
specification and the landed project, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - As one flat cell, ref_core would hide the start-up branch's ammeters, so the PTAT
       start-up rows would stay on the schematic leaves and run with no wiring.
     - serious
     - ref_core has a vdd_start pin for the start-up branch, tied to vdd in the macro. The
       PTAT current is read where the core hands idac to the DAC. ptat_start runs the whole
       macro through nukta_rail_open, whose port pairs take the ammeters.
     - startup_branch_off and ptat_startup on the extracted core.
   * - The trim testbench included the schematic core by hand, so it would keep it (or
       define it twice) once the core was drawn.
     - serious
     - The testbench lists ref_core in its cells, includes no core of its own, and stops
       unless the sign-off netlist defines ref_core exactly once.
     - tests/test_trim_bench.py on the deck it writes, and output_error_trimmed.
   * - The stability testbench prints nothing more than 0.12 V from 1.2 V, and either dtrim
       end alone puts vout there.
     - serious
     - Each dtrim end is paired with the opposite ptrim end (about 1.15 and 1.23 V).
     - The four trim-end margin rows.
   * - At dtrim 0 the feed-forward capacitor gives at most 8 deg of lead, and a 2 MHz UGF
       at slow_cold would add 8 to 10 deg of lag.
     - serious
     - The 2 MHz target is dropped. The dtrim 0 margin comes from Cc and Rz.
     - psrr_100k at slow_cold, quiescent_current, and the trim-end rows.
   * - A layout fault in the macro's configuration can only fail a row, benches that probe
       inner nets are voided under it, and a slip that keeps connectivity passes
       everything. Aimed at the trim row it would take CI past 30 minutes.
     - serious
     - The layout fault is planted in the core's own configuration as a connectivity slip
       that LVS fails. Benches probe ports or nets labelled in the top cell, and no fault
       reruns the trim or PTAT start-up rows.
     - The faults check of signoff/ref_core.toml.

The same reading found the rest of the plan sound, and it has since been built as planned:

* The model carries the pass device's gate voltage and the amplifier's offset over
  temperature, as the 3 mV agreement needs. model_agreement reads 0.11 to 0.67 mV over the
  three corners (`signoff sim signoff/nukta_rail.toml model`, extracted core).
* Both planted circuit faults run on short testbenches. The DAC's 16-unit leg at twice its
  width fails main_typical (10.9 % at tt), and the Miller capacitor returned to vout, which
  leaves Rz open, fails phase_margin (34.1 deg at tt, no load). Both were caught by
  `signoff run signoff/nukta_rail.toml --only spec,faults`.

Review of the drawn core and the model
--------------------------------------

The landed macro was run whole on a clean clone, then outside CI with mismatch on rows
that had none and with supply and load events that no row applied. Every case below was
measured with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Phase margin over mismatch at no load, dtrim 0 and ptrim 31: 39.8 to 55.4 deg over
       20 samples a corner (8 of 60 under 45 deg). Gain margin at 2 mA, tt: 11.3 to
       14.8 dB. The unity-gain frequency moved from 2.6 to 8.7 MHz at 2 mA.
     - serious
     - Mismatch confined to one block or device group put the spread in the amplifier's
       loads, cross-coupled pair and mirrors (doc/mismatch_split.md). They have twice
       the gate area, and x1 and x2 are routed apart. Over 8 samples a corner the mean
       less three σ is at least 56.8 deg and 16.1 dB (clean-clone CI run, extracted core).
     - phase_margin and gain_margin with 8 samples at every corner, and our own rows at
       dtrim 0 and at 5 mA with samples.
   * - Supply rejection at 100 kHz, 1.5 V and 2 mA over mismatch: 18.7 to 22.8 dB at
       slow_cold (4 of 60 under 20 dB).
     - serious
     - CC2 is switched out under load, so the Miller capacitance falls from 4.5 to 1.9 pF
       and the loop gain at 100 kHz rises without costing the no-load margin. Over 8
       samples a corner the worst is 21.3 dB (fast_hot), and the mean less three σ is at least 20.2 dB at every corner (clean-clone CI run).
     - psrr_100k with 8 samples at every corner, and psrr_100k_5ma.
   * - A supply dip below regulation for tens of microseconds, recovered in 1 µs, drove
       vout to 1.346 V at slow_cold with 2 mA. The power-on hold did not act on a partial
       dip.
     - serious
     - Open. The amplifier winds up in dropout, and at no load 0.1 mA of excess pass
       current moves the output at 1 V/µs. Feed-forward into vg, a capacitor from vdd to
       vg, a dv/dt detector and a replica current limit did not hold 1.26 V
       (doc/failures.md). The dip peak rows stand in the pending list.
     - dip_peak and dip_settle at every corner, 0 and 5 mA, and the dip grid of `make
       dips` (doc/dips.md).
   * - Load steps with fast edges: 0.1 to 2 mA with 10 ns edges undershoots by up to
       264 mV. With 100 pF and no outside capacitor this is near the limit of the
       topology.
     - minor
     - Reported in the datasheet. Undershoot and overshoot against edge time, 10 ns to
       1 µs at 2 and 5 mA, are recorded by `make edges` (doc/edges.md). Edges of 300 ns
       and slower stay under 150 mV at 2 mA.
     - doc/edges.md and its plot, from a recorded make target.

Review of the plan for margins, the load range and the compensation mode
------------------------------------------------------------------------

The plan for the margins over mismatch, the 5 mA load range and the compensation mode
was read against the landed project, with short nominal checks on copies of its
netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 10 mA pass device needs at least 410 µm at ss, -40 C and 1.5 V, and with a fixed
       Rz it costs the no-load phase margin at dtrim 0 or the 2 mA gain margin.
     - blocking
     - The committed range is 0 to 5 mA with a 400/0.18 µm device, and 10 mA figures are
       stretch rows. The load-dependent Rz holds both ends (10 mA: at least 83.8 deg and 23.4 dB, stretch rows).
     - Our own 5 mA rows at every corner, and 10 mA stretch rows.
   * - Adaptive bias alone trades gain margin for rejection, because Gm·β·Rz is near 0.9
       at 2 mA.
     - blocking
     - A replica of the pass device (1.33 µm beside 400 µm) feeds a MOS part of Rz, so Rz
       falls from 22 kΩ at no load to 3.4 kΩ at 2 mA and 2.3 kΩ at 5 mA (tt). With the
       amplifier's 93 µS this gives Gm·Rz of 0.32 at 2 mA and 0.21 at 5 mA (MPZ's conductance at the
       operating point of the stability testbench, tt, before the amplifier was resized). The replica
       current does not bias the amplifier (doc/failures.md, Margins over mismatch).
     - gain_margin, gain_margin_dtrim0 and gain_margin_5ma with samples, psrr_100k.
   * - The no-load margin has no lever inside the current budget.
     - serious
     - The lead at no load comes from the high no-load Rz and from CC2, which a second
       replica switches in below about 0.6 mA. The quiescent current is 72.3 µA at the
       ff process, and the README gives its budget.
     - phase_margin_dtrim0 with samples, quiescent_current.
   * - At ff, 125 C, 1.98 V and no load the pass device sits on its leakage floor and
       leaves the amplifier's pull-up about 0.27 V.
     - serious
     - The 400/0.18 µm device leaves at least 0.373 V at fast_hot with no load at every
       pair of code ends (clean-clone CI run, README). Its off leakage there is 96 nA.
       With the headroom kept, the no-load slope stays close to the 2 mA slope (0.28
       against 0.29 %/V at fast_hot), so one compensation current serves every load.
     - pass_headroom at every corner, and the pass-device block testbench.
       line_regulation_lcen at 2 mA and line_regulation_lcen_light_heavy at 0 and 5 mA,
       every corner.
   * - The new rows push CI past 30 minutes.
     - serious
     - 8 samples on the fast testbenches, phase and gain rows sharing each run, and one
       worst dip a corner in CI with the grid as a make target. The compensation mode
       adds its trim with 8 samples a corner (30 in the mode without it) and nominal
       runs for line, supply current, rejection, noise, margin, model and toggle.
     - CI time on a clean clone (README).

Review of the margins, the 5 mA range and the supply dips
---------------------------------------------------------

The landed macro was run whole on a clean clone and then outside CI on fresh seeds, at
loads through the CC2 switch point, and with line steps, fast load edges and supply dips.
The figures in the fix column come from the whole `signoff run` named in the README,
with the core extracted, and from the dip grid (doc/dips.md).

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A dip to 0.9 to 1.3 V recovered in 1 µs drives vout to 1.38 to 1.49 V, because the
       output stage slews vg at about 1 V/µs and the output follows the supply until vg
       catches up.
     - serious
     - An overshoot detector in error_amp compares copies of the two load currents of the
       first stage and fires a 4/0.5 µm pull-up on vg once the tap is about 2 % above
       regulation. Two faults of the reference showed up once it acted and were fixed:
       the PTAT generator overshot after a dip (6 pF on start) and the DAC's mirror gate
       was lifted as its legs left triode (20 pF on the gate). With the core extracted, the grid's worst
       dips at 5 mA peak at 1.257 V (tt) and 1.254 V (fast_hot), and every dip of 100 µs or
       longer with no load stays under 1.26 V. Short dips with no load peaked at 1.404 V
       (tt, 1 µs) until a hold on the pull-up limit's gate was added; now every dip of the
       grid with no load peaks at most 1.254 V (`make dips`). slow_cold at 5 mA (1.324 V)
       still misses and stands in signoff/pending.
     - The six dip-peak rows, the dip grid (`make dips`, doc/dips.md) and its plot in the
       datasheet.
   * - CC2's switched plate keeps the charge of the last event, so a return to light load
       kicks vg and overshoots by up to 111 mV (175 mV after a dip under load).
     - serious
     - MPS has its own gate node, which falls slowly at light load, so CC2 is reconnected
       over several microseconds and draws at most about 0.4 µA from vg. After the four histories the return
       overshoots by at most 64 mV and undershoots by at most 86 mV (the run named in the
       README, with the hold on the pull-up limit in place).
     - load_return_overshoot and load_return_undershoot after four histories,
       load_step_overshoot at 2 and 5 mA, and the edge sweep (`make edges`).
   * - The crossings rows in signoff/pending carried figures from before the amplifier was
       resized.
     - minor
     - `make crossings` was run again on this circuit, and every crossings row in
       signoff/pending carries its new figure.
     - signoff/pending and doc/crossings.md.
   * - The datasheet gave the load as 0 to 2 mA.
     - minor
     - The datasheet follows the README, 0 to 5 mA.
     - The datasheet's introduction and pin table.

Review of the plan for dropout recovery and the drawn macro
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One weak-inversion pair with a built-in offset is either partly on at regulation or
       too weak at 1.26 V, because its tanh spans about 140 mV.
     - blocking
     - The detector takes its input from the first stage's loads, so it has the gain of
       that stage, and compares a copy of the x1 load current with 1.75 times the x2 copy.
       The node between them swings rail to rail. Its pull-up is limited to about 8 µA
       while the supply is steady and opens to tens of µA while the supply rises, so a
       return to light load does not drive vg past its level. A hold takes the limit's gate
       down with a falling supply, so the limit opens again after a short dip, and every
       no-load dip of the grid peaks at most 1.254 V (`make dips`, doc/dips.md). Over 8 samples a corner the threshold
       lies between 1.07 and 3.16 %, and mean plus three σ stays under 4 % (3.76 % at
       fast_hot), but mean less three σ is 0.77 % at slow_cold, and the detector draws
       3.6 µA at ff against the 2 µA planned (0.7 µA more for the hold). Both stand in
       signoff/pending or the design failures.
     - overshoot_threshold_min and overshoot_threshold_max with 8 samples a corner,
       quiescent_current, the dip-peak rows and load_return_undershoot.
   * - A row holding vout at a fixed drop below the dip depth cannot be met by a pfet_01v8
       pass device at slow_cold.
     - serious
     - The row holds vg within 50 mV of vss during the dip instead. At fast_hot the rail
       still regulates with the supply at 1.3 V and 5 mA (vg 0.17 V), so there the row
       stops at 1.2 V. vg stays within 41 mV of vss.
     - dip_vg_5ma (tt and slow_cold, 0.9 to 1.3 V) and dip_vg_5ma_fast_hot (0.9 to 1.2 V).
   * - The loop testbenches break the loop through nukta_rail_open, which a drawn macro
       with one fb_sense net would hide.
     - serious
     - Not built yet. The macro is not drawn, and signoff/pending lists it.
     - layout_nukta_rail in signoff/pending.
   * - Drawn leaves run one after another would take CI past 30 minutes.
     - minor
     - Not built yet, because no leaf outside ref_core is drawn. The two configurations
       run one after another today.
     - CI time on a clean clone.
