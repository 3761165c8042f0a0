nukta_rail ptat_start: PTAT generator and start-up branch inside the macro on a supply ramp
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param ramp=1u
.param rload=1g
.param lcen=0

* SUPPLY AND PINS
vsrc vsrc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}

* The macro with ammeters on the start-up branch's supply pin and on the PTAT
* current that the core hands to the DAC.
xdut vdd vdd_start 0 vout fb_sense fb_sense idac idac_dac lc
+ d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail_open
vbranch vdd vdd_start 0
vidac idac idac_dac 0
rload vout 0 {rload}

* ramp and supply as node voltages for the post-processing
vramp pramp 0 {ramp}
vlevel plevel 0 {vdd}

* The reference operating point is steered to the running state, so that it
* does not depend on the start-up branch under test.
.nodeset v(xdut.xcore.start)=0.6

* Step capped at a thousandth of the ramp. On the 1 ms ramp this runs ten times
* faster than a 20 ns cap and prints the same figures.
.tran 20n {ramp + 100u} 0 {max(20n, ramp / 1000)}

.control
set num_threads=1
op
wrdata running.txt i(vidac)
destroy all
save i(vidac) i(vbranch) v(pramp) v(plevel)
run
wrdata ptat_start.txt i(vidac) i(vbranch) v(pramp) v(plevel)
.endc
.end
