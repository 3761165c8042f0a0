nukta_rail main: power-up on a 1 us ramp, mid-scale codes, 0 then 2 mA
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param ramp=1u
.param lcen=0

* SUPPLY AND PINS
vsrc vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* The core is simulated extracted, as one flat cell, so the amplifier's tail is the
* net labelled xamp_tail in its top cell.

* LOAD: 0 until 60 us, then 2 mA with a 1 us edge
iload vout 0 pwl(0 0 60u 0 61u 2m)

.control
set num_threads=1
save v(vout) v(xdut.xloop.xcore.vctat) v(xdut.xloop.xcore.xamp_tail) v(vdd)
tran 20n 100u
meas tran vout_noload avg v(vout) from=50u to=60u
meas tran vout_load avg v(vout) from=90u to=100u
meas tran vctat avg v(xdut.xloop.xcore.vctat) from=50u to=60u
meas tran vtail avg v(xdut.xloop.xcore.xamp_tail) from=90u to=100u
meas tran vsupply avg v(vdd) from=90u to=100u
let err_noload = abs(vout_noload - 1.2) / 1.2 * 100
let err_load = abs(vout_load - 1.2) / 1.2 * 100
let vout_err = err_noload
if err_load > err_noload
  let vout_err = err_load
end
let tail_vsd = vsupply - vtail
echo "vout_noload_v = $&vout_noload"
echo "vout_load_v = $&vout_load"
echo "vout_err_pct = $&vout_err"
echo "vctat_v = $&vctat"
echo "tail_vsd_v = $&tail_vsd"
.endc
.end
