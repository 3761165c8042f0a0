nukta_rail dip: supply dip after regulation, recovered in 1 us, resistive load
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param depth=1.0
.param length=30u
.param rload=1g
.param lcen=0

* DIP TIMING
* length is the time spent at depth, between the 1 us fall and the 1 us recovery
.param tdip=60u
.param tlow={tdip+1u}
.param trec={tlow+length}
.param tback={trec+1u}

* SUPPLY AND PINS
vsrc vsrc 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tlow} {depth} {trec} {depth} {tback} {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: a resistor, since a current source would pull vout below ground in the dip
rload vout 0 {rload}

* dip timing as node voltages for the post-processing
vdip pdip 0 {tdip}
vlow plow 0 {tlow}
vrec prec 0 {trec}
vback pback 0 {tback}

* Step capped at 50 ns. On the 1 ms dip this runs three times faster than a 20 ns
* cap, and the peak moved by 0.7 mV at tt.
.tran 50n {tback+100u} 0 50n

.control
set num_threads=1
save v(vout) v(pdip) v(prec) v(pback) v(xdut.xloop.vg) v(plow)
run
wrdata dip.txt v(vout) v(pdip) v(prec) v(pback) v(xdut.xloop.vg) v(plow)
.endc
.end
