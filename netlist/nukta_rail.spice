* nukta_rail: trimmed 1.2 V low-dropout voltage source

* nukta_rail_open brings three joints out as port pairs so that testbenches can
* break them: the divider's tap and the amplifier's input (loop gain), the core's
* PTAT output and the DAC's input (PTAT current), and the start-up branch's
* supply (its current). The macro ties each pair to one net.
.subckt nukta_rail_open vdd vdd_start vss vout fb_sense fb_amp idac idac_dac lcen
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
xcore vdd vdd_start vss fb_amp vg idac ref_core
xpass vdd vg vout irep isw pass_dev
xcomp vg vout vss irep isw miller_comp
xdiv vout vss vdd fb_force fb_sense dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 divider
xdac vdd vss idac_dac fb_force ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 ptat_dac
xcout vout vss cout
xlc vdd vss lcen fb_force line_comp

* WIRE LOAD ESTIMATES
cw_vg vg vss 20f
cw_idac idac vss 10f
cw_force fb_force vss 10f
cw_sense fb_sense vss 5f
cw_amp fb_amp vss 5f
.ends nukta_rail_open

.subckt nukta_rail vdd vss vout lcen
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
xloop vdd vdd vss vout fb_sense fb_sense idac idac lcen
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 nukta_rail_open
.ends nukta_rail
