nukta_rail load_step: 0.1 mA to iload and back, edges of tedge (2 mA and 1 us unless set)
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=2m
.param tedge=1u
.param lcen=0

* SUPPLY AND PINS
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: 0.1 mA once up, iload from 60 us, 0.1 mA again from 90 us
iload vout 0 pwl(0 0 20u 0 21u 0.1m 60u 0.1m {60u + tedge} {iload} 90u {iload} {90u + tedge} 0.1m)

.control
set num_threads=1
save v(vout) @iload[current]
tran 10n 120u
wrdata load_step.txt v(vout) @iload[current]
meas tran vbefore avg v(vout) from=50u to=60u
meas tran vlow min v(vout) from=60u to=90u
meas tran vhigh max v(vout) from=90u to=120u
meas tran vafter avg v(vout) from=110u to=120u
let undershoot = (vbefore - vlow) * 1000
let overshoot = (vhigh - vbefore) * 1000
echo "vout_before_v = $&vbefore"
echo "vout_after_v = $&vafter"
* Both steps are taken from the settled 0.1 mA level, so a rail that is not regulating
* there gives no figure.
if abs(vbefore - 1.2) < 0.12 & abs(vafter - 1.2) < 0.12
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
else
  echo "output not regulating at 0.1 mA"
end
.endc
.end
