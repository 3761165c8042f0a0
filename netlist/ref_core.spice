* ref_core: PTAT generator, start-up, CTAT generator and error amplifier

.subckt ref_core vdd vdd_start vss fb_sense vg idac
xptat vdd vss start iamp ictat idac ptat_gen
xstart vdd_start vss start startup
xctat vdd vss ictat vctat ctat_gen
xamp vdd vss fb_sense vctat iamp vg error_amp

* WIRE LOAD ESTIMATES
* Removed once ref_core is drawn and its extracted netlist takes over.
cw_start start vss 3f
cw_iamp iamp vss 5f
cw_ictat ictat vss 5f
cw_vctat vctat vss 8f
.ends ref_core
