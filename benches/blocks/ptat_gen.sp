ptat_gen block bench: output currents with their next stages, temperature and line

x1 vdd 0 start iamp ictat idac ptat_gen
x2 vdd 0 start startup
x3 vdd 0 ictat_in vctat ctat_gen

* SUPPLY THROUGH 1 OHM
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* LOADS
* error_amp bias diode, pfet_01v8_lvt 5/2 as planned for the amplifier
vamp amp_diode iamp 0
xamp amp_diode amp_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
* ctat_gen on ictat
vctat ictat ictat_in 0
* ptat_dac input diode, nfet_01v8 4/16
vdac idac dac_diode 0
xdac dac_diode dac_diode 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vamp) i(vctat) i(vdac) @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]

* Results go into vectors made before the first analysis; they start at -1 so that a
* failed run shows.
let corner = vector(4)*0 - 1
let tc = vector(3)*0 - 1
let line = vector(6)*0 - 1

* AT THE CORNER
op
let corner[0] = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let corner[1] = i(vamp)*1e6
let corner[2] = i(vctat)*1e6
let corner[3] = i(vdac)*1e6

* TEMPERATURE
dc temp -40 125 1
let tc[0] = i(vdac)[0]
let tc[1] = i(vdac)[67]
let tc[2] = i(vdac)[165]

* LINE
dc vsup 1.5 1.98 0.48
let line[0] = i(vdac)[0]
let line[1] = i(vdac)[1]
let line[2] = i(vamp)[0]
let line[3] = i(vamp)[1]
let line[4] = i(vctat)[0]
let line[5] = i(vctat)[1]

* FIGURES
* The generator has a zero-current state, so a dead core is flagged rather than printed.
if corner[0] > 0.5
  let ibr = corner[0]
  let iamp = corner[1]
  let ictat = corner[2]
  let idac = corner[3]
  echo "i_branch_ua = $&ibr"
  echo "iamp_ua = $&iamp"
  echo "ictat_ua = $&ictat"
  echo "idac_ua = $&idac"
else
  echo "error: the PTAT core did not start or the op failed"
end
if vecmin(tc) > 0.5e-6
  let tcppm = 1e6*(tc[2] - tc[0])/165/tc[1]
  echo "idac_tc_ppm = $&tcppm"
else
  echo "error: the temperature sweep failed or the core stopped"
end
if vecmin(line) > 0.5e-6
  let linepct = 100*(line[1] - line[0])/0.48/line[0]
  let amppct = 100*(line[3] - line[2])/0.48/line[2]
  let ctatpct = 100*(line[5] - line[4])/0.48/line[4]
  echo "idac_line_pct_per_v = $&linepct"
  echo "iamp_line_pct_per_v = $&amppct"
  echo "ictat_line_pct_per_v = $&ctatpct"
else
  echo "error: the line sweep failed or the core stopped"
end
.endc
.end
