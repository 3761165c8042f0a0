nukta_rail load_step: 0.1 to 2 mA with 1 us edges
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

* SUPPLY AND PINS
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16
xdut vdd 0 vout d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: 0.1 mA once up, 2 mA from 60 us
iload vout 0 pwl(0 0 20u 0 21u 0.1m 60u 0.1m 61u 2m 90u 2m 91u 0.1m)

.control
set num_threads=1
save v(vout) @iload[current]
tran 10n 120u
wrdata load_step.txt v(vout) @iload[current]
meas tran vbefore avg v(vout) from=50u to=60u
meas tran vlow min v(vout) from=60u to=90u
meas tran vafter avg v(vout) from=110u to=120u
let undershoot = (vbefore - vlow) * 1000
echo "vout_before_v = $&vbefore"
echo "vout_after_v = $&vafter"
echo "undershoot_mv = $&undershoot"
.endc
.end
