nukta_rail lcen toggle: lcen raised and lowered again while the macro runs at 2 mA
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=2m

* SUPPLY AND PINS
* lcen follows the supply through 1 kOhm like the trim pins, high from 100 to 200 us.
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lcx d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen=0
vlc slc 0 pwl(0 0 100u 0 100.01u {vdd} 200u {vdd} 200.01u 0)
rlc slc lc 1k
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: iload once the rail is up
iload vout 0 pwl(0 0 20u 0 21u {iload})

.control
set num_threads=1
save v(vout)
tran 20n 300u
meas tran vout_low avg v(vout) from=90u to=100u
meas tran vout_high avg v(vout) from=190u to=200u
meas tran vout_back avg v(vout) from=290u to=300u
meas tran rise_max max v(vout) from=100u to=200u
meas tran rise_min min v(vout) from=100u to=200u
meas tran fall_max max v(vout) from=200u to=300u
meas tran fall_min min v(vout) from=200u to=300u
let top = max(vout_low, vout_high)
let bottom = min(vout_low, vout_high)
let excess = max(max(rise_max - top, bottom - rise_min), max(fall_max - top, bottom - fall_min))
let excess_pct = max(excess, 0) / 1.2 * 100
let share = (vout_high - vout_low) * 1000
echo "vout_low_v = $&vout_low"
echo "vout_high_v = $&vout_high"
echo "vout_back_v = $&vout_back"
echo "share_mv = $&share"
* Both levels must regulate, lcen low must give back the first level, and the toggle
* must move the output by at least 0.5 mV, or it never reached the branch.
if abs(vout_low - 1.2) < 0.12 & abs(vout_high - 1.2) < 0.12 & abs(vout_back - vout_low) < 0.002 & abs(share) > 0.5
  echo "excess_pct = $&excess_pct"
else
  echo "output not regulating around the toggle"
end
.endc
.end
