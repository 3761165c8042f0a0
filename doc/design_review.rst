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
       circuit has Cc 2.6 pF with Rz 13.9 kΩ and a 2 pF feed-forward capacitor from vout to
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
     - The UGF must reach 2.4 MHz at tt and 2 MHz at slow_cold.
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
     - The divider block testbench prints the tree pole at codes 0 and 31. The stability
       run at slow_cold with dtrim at 0 and 31 is made once outside CI with the crossings.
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
