nukta_rail startup: supply ramp from 0 V, no load then rload (600 Ohm, 2 mA, unless set)
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param ramp=1u
.param rload=600
.param loaded=0
.param lcen=0

* SUPPLY AND PINS
vsrc vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: a resistor, since a current source would pull vout below ground at power-up
rload vout 0 {loaded ? rload : 1g}

* ramp and supply as node voltages for the post-processing
vramp pramp 0 {ramp}
vlevel plevel 0 {vdd}

* Step capped at a thousandth of the ramp. On the 1 ms ramp this runs ten times
* faster than a 20 ns cap and prints the same figures.
.tran 20n {ramp + 100u} 0 {max(20n, ramp / 1000)}

.control
set num_threads=1
save v(vout) v(pramp) v(plevel)
run
wrdata startup_noload.txt v(vout) v(pramp) v(plevel)
meas tran peak_noload_v max v(vout)
alterparam loaded=1
reset
run
wrdata startup_load.txt v(vout) v(pramp) v(plevel)
meas tran peak_load_v max v(vout)
.endc
.end
