# Release runs

Both configurations were run with `signoff run --release` on 2026-12-24 on commit 40c64c5 (the
reference core's run on 7faa3ee, which differs from it only in doc/ and the yield files, so
doc/data names 40c64c5 for both). Both end
SIGNOFF PASS. The macro's run is the one that doc/data and the datasheet record. Its output
follows as printed, then the core's.

## signoff run --release signoff/nukta_rail.toml

```
signoff 1.6c: nukta_rail (models, sky130); logs in build/signoff/nukta_rail
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog macro with static trim pins: its figures are judged by the [[spec]] rows on transistors
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog macro with static trim pins: its figures are judged by the [[spec]] rows on transistors
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog macro with static trim pins: its figures are judged by the [[spec]] rows on transistors
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog macro with static trim pins: its figures are judged by the [[spec]] rows on transistors
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         18 of 18 items passed, 670 s
        note: main_typical: the design centre is defined at the typical corner; the corners are held by main_corners and the trimmed rows
        note: pass_dev, miller_comp, divider, ptat_dac, cout: simulated from the SPICE netlist, with no layout extracted
        note: output_error_trimmed: the specification holds the trimmed error at every corner and over mismatch, so the samples run at each corner
        note: stretch row output_error_untrimmed, measured on the schematic: 2.1096 % (no limit) at tt; 3 values from 1.0849 to 2.1096
        note: ptat_startup: start-up of a self-biased block is held at every corner and over mismatch, so the samples run at each corner
        note: stretch row tc_box_trimmed, met on the schematic: 84.5 ppm/C (at most 100) at tt
        note: stretch row load_step_undershoot, met on the schematic: 42.322 mV (at most 150) at fast_hot; 3 values from 25.809 to 42.322
        note: not run, as no row uses them: blk_ptat, blk_ctat, blk_amp, blk_loop, blk_pass, blk_divider, blk_dac, blk_cout
        note: the project's own commands, whose figures are taken as printed: trim, model
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 20 s
SIGNOFF PASS nukta_rail: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

It took 11 min 31 s on 8 cores.

## signoff run --release signoff/ref_core.toml

```
signoff 1.6c: ref_core (analog, sky130); logs in build/signoff/ref_core
N/A   lef          no block is handed over with a LEF
PASS  lock         1 of 1 items passed, 0 s
        note: this configuration includes no locked *.limits.toml, so its limits are its own
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  pex          1 of 1 items passed, 6 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 6 s
PASS  drc          1 of 1 items passed, 36 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         3 of 3 items passed, 40 s
        note: idac_typical is measured only at tt: the DAC and the trim are designed for 4.5 uA at the typical corner; the other corners are held by idac_min
        note: decks with kit devices that are in no layout: idac (1)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 8 s
figures: ref_core.area_um2=48557
SIGNOFF PASS ref_core: 6 passed; not applicable: lef, rebuilt, goals
```

It took 49 s on one core.
