nukta_rail psrr: supply rejection under load (2 mA unless the row sets iload)
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=2m
.param lcen=0

* SUPPLY AND PINS
* The trim pins follow the same supply, ripple included.
vsrc vsrc 0 dc {vdd} ac 1
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail
iload vout 0 dc {iload}

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_v = $&vout_op"
* An operating point off regulation makes the AC figure meaningless, so
* nothing is printed then and the row fails for want of a figure.
if abs(vout_op - 1.2) < 0.12
  ac dec 20 10 10meg
  meas ac gain_100k find vdb(vout) at=100k
  let psrr = -gain_100k
  echo "psrr_db = $&psrr"
  let rejection_db = -vdb(vout)
  wrdata psrr_curve.txt rejection_db
else
  echo "operating point not regulating"
end
.endc
.end
