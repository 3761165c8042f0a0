nukta_rail noise: output noise at iload (2 mA unless set)
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=2m
.param lcen=0

* SUPPLY AND PINS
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
if abs(vout_op - 1.2) < 0.12
  noise v(vout) vsrc dec 20 100 10k 1
  setplot noise2
  print all > noise_totals.txt
* The density for the datasheet comes from a second, wider sweep without
* the per-device summary, so the integrated figure keeps its own run.
  noise v(vout) vsrc dec 10 10 10meg
  setplot noise3
  wrdata noise_density.txt onoise_spectrum
else
  echo "operating point not regulating"
end
.endc
.end
