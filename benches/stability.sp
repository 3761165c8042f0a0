nukta_rail stability: loop gain by Tian's injection between the tap and the amplifier
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=0
.param probe=0
.param dcode=16
.param pcode=16
.param lcen=0

* SUPPLY AND PINS
vsrc vsrc 0 dc {vdd}
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode={dcode} pcode={pcode} lcen={lcen}
xdut vdd vdd 0 vout fb_sense fb_amp idac idac lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail_open
iload vout 0 dc {iload}

* PROBE: fb_sense drives, the amplifier input loads
vprobe fb_sense fb_amp dc 0 ac {1 - probe}
iprobe 0 fb_sense dc 0 ac {probe}

.control
set num_threads=1
op
let vout_op = v(vout)
let input_error = v(fb_amp) - v(xdut.xcore.vctat)
echo "vout_v = $&vout_op"
echo "input_error_v = $&input_error"

* The loop regulates when the amplifier holds its inputs together. The output window is
* the trim procedure's reading range, since trim-end codes with mismatch sit near 1.08 V
* at slow_cold.
if vout_op > 0.9 & vout_op < 1.5 & abs(input_error) < 0.03
  ac dec 40 10 1g
  wrdata voltage_run.txt v(fb_sense) i(vprobe)
  alterparam probe=1
  reset
  ac dec 40 10 1g
  wrdata current_run.txt v(fb_sense) i(vprobe)
else
  echo "operating point not regulating"
end
.endc
.end
