* nukta_rail: trimmed 1.2 V low-dropout voltage source

* The loop closes through fb_sense. nukta_rail_open brings the divider's tap and
* the amplifier's input out as two ports so that the stability testbench can
* break the loop between them. The macro ties both to one net.
.subckt nukta_rail_open vdd vss vout fb_sense fb_amp
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
xcore vdd vss fb_amp vg idac ref_core
xpass vdd vg vout pass_dev
xcomp vg vout miller_comp
xdiv vout vss vdd fb_force fb_sense dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 divider
xdac vdd vss idac fb_force ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 ptat_dac
xcout vout vss cout

* WIRE LOAD ESTIMATES
cw_vg vg vss 20f
cw_idac idac vss 10f
cw_force fb_force vss 10f
cw_sense fb_sense vss 5f
cw_amp fb_amp vss 5f
.ends nukta_rail_open

.subckt nukta_rail vdd vss vout
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0
xloop vdd vss vout fb_sense fb_sense
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 nukta_rail_open
.ends nukta_rail
