nukta_rail load_reg: output from no load to iload and to iload_high, DC (5 and 10 mA unless set)
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=5m
.param iload_high=10m
.param lcen=0
.csparam load_point={iload}
.csparam load_high={iload_high}

* SUPPLY AND PINS
vsrc vsrc 0 dc {vdd}
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail
iload vout 0 dc 0

.control
set num_threads=1
save v(vout)

* The sweep steps the load up from the no-load operating point, so each point starts
* from its regulating neighbour. It runs one step past iload_high so that a rounded
* last point still brackets it.
let step = load_high / 100
let stop = load_high + step
dc iload 0 $&stop $&step
meas dc vout_noload find v(vout) at=0
meas dc vout_load find v(vout) at=$&load_point
meas dc vout_high find v(vout) at=$&load_high
let reg = abs(vout_load - vout_noload) / 1.2 * 100
let reg_high = abs(vout_high - vout_noload) / 1.2 * 100

* FIGURES
* A dead rail at no load gives no figure. A loaded point that has fallen out of
* regulation gives its own large figure.
if abs(vout_noload - 1.2) < 0.12
  echo "reg_pct = $&reg"
  echo "reg_high_pct = $&reg_high"
else
  echo "operating point not regulating"
end
.endc
.end
