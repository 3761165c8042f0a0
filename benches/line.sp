nukta_rail line: 2 mA, supply held at 1.5 V, at the corner's supply, then at 1.98 V
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

* SUPPLY AND PINS
* The supply moves slowly between plateaus so that each is a settled DC point.
vsrc vsrc 0 pwl(0 0 1u 1.5 60u 1.5 70u {vdd} 120u {vdd} 130u 1.98)
rsup vsrc vdd 1
xtrim vsrc 0 d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16
xdut vdd 0 vout d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: 2 mA once the rail is up
iload vout 0 pwl(0 0 20u 0 21u 2m)

.control
set num_threads=1
save v(vout)
tran 20n 180u
meas tran vout_low avg v(vout) from=50u to=60u
meas tran vout_corner avg v(vout) from=110u to=120u
meas tran vout_high avg v(vout) from=170u to=180u
let reg = abs(vout_high - vout_low) / 0.48 / 1.2 * 100
echo "vout_low_v = $&vout_low"
echo "vout_corner_v = $&vout_corner"
echo "vout_high_v = $&vout_high"
echo "reg_pct_per_v = $&reg"
.endc
.end
