nukta_rail iq: supply current at no load, settled
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param lcen=0

* SUPPLY AND PINS
* The trim pins have their own sources, so vsrc carries only the macro's current.
vsrc vsrc 0 pwl(0 0 1u {vdd})
vpins vpins 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xtrim vpins 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

.control
set num_threads=1
save v(vout) i(vsrc)
tran 20n 80u
meas tran isupply avg i(vsrc) from=70u to=80u
meas tran vout avg v(vout) from=70u to=80u
let iq = -isupply * 1e6
echo "vout_v = $&vout"
echo "iq_ua = $&iq"
.endc
.end
