nukta_rail line: iload (2 mA unless set), supply held at 1.5 V, at the corner's supply, then at 1.98 V
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=2m
.param lcen=0

* SUPPLY AND PINS
* The supply moves slowly between plateaus so that each is a settled DC point. A last
* ramp back to 1.5 V over 100 us gives the output against the supply.
vsrc vsrc 0 pwl(0 0 1u 1.5 60u 1.5 70u {vdd} 120u {vdd} 130u 1.98 180u 1.98 280u 1.5)
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: iload once the rail is up
iload vout 0 pwl(0 0 20u 0 21u {iload})

.control
set num_threads=1
save v(vout) v(vdd)
tran 20n 280u
meas tran vout_low avg v(vout) from=50u to=60u
meas tran vout_corner avg v(vout) from=110u to=120u
meas tran vout_high avg v(vout) from=170u to=180u
let reg = abs(vout_high - vout_low) / 0.48 / 1.2 * 100
echo "vout_low_v = $&vout_low"
echo "vout_corner_v = $&vout_corner"
echo "vout_high_v = $&vout_high"
* A rail that is dead at both ends would read as perfect regulation, so the figure
* needs a regulating output at 1.98 V.
if abs(vout_high - 1.2) < 0.12
  echo "reg_pct_per_v = $&reg"
else
  echo "output not regulating at 1.98 V"
end
linearize v(vdd) v(vout)
wrdata line_curve.txt v(vdd) v(vout)
.endc
.end
