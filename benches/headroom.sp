nukta_rail headroom: vdd - vg at no load, mid-scale codes and every pair of trim ends
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param dcode=16
.param pcode=16
.param lcen=0

* SUPPLY AND PINS
vsrc vsrc 0 dc {vdd}
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode={dcode} pcode={pcode} lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

.control
set num_threads=1

* Results go into vectors made before the first analysis, because a plain let after
* an op lands in that op's plot. They start at -1 so that a failed op shows.
let vsg = vector(5)*0 - 1
let ipass = vector(5)*0 - 1
let vreg = vector(5)*0 - 1

* CODES
* mid-scale, each dtrim end with the opposite ptrim end, then both ends together
let dlist = vector(5)
let plist = vector(5)
let dlist[0] = 16
let plist[0] = 16
let dlist[1] = 0
let plist[1] = 31
let dlist[2] = 31
let plist[2] = 0
let dlist[3] = 0
let plist[3] = 0
let dlist[4] = 31
let plist[4] = 31

let index = 0
while index < 5
  let dc = dlist[index]
  let pc = plist[index]
  alterparam dcode = $&dc
  alterparam pcode = $&pc
  reset
  op
  let vreg[$&index] = v(vout)
  let vsg[$&index] = v(vdd) - v(xdut.xloop.vg)
  let ipass[$&index] = @m.xdut.xloop.xpass.xmpass.msky130_fd_pr__pfet_01v8[id] * 1e6
  let index = index + 1
end

* FIGURES
* The codes with both trims at one end move vout by up to about 0.27 V, so the check
* only rejects a dead rail (near 0 V or near the supply), which would void the figure.
let off = abs(vreg - 1.2)
if vecmax(off) < 0.3
  let vsg_min = vecmin(vsg)
  let ipass_min = vecmin(abs(ipass))
  let vsg_mid = vsg[0]
  let vsg_d0p31 = vsg[1]
  let vsg_d31p0 = vsg[2]
  let vsg_d0p0 = vsg[3]
  let vsg_d31p31 = vsg[4]
  echo "vsg_mid_v = $&vsg_mid"
  echo "vsg_dtrim0_ptrim31_v = $&vsg_d0p31"
  echo "vsg_dtrim31_ptrim0_v = $&vsg_d31p0"
  echo "vsg_dtrim0_ptrim0_v = $&vsg_d0p0"
  echo "vsg_dtrim31_ptrim31_v = $&vsg_d31p31"
  echo "vsg_v = $&vsg_min"
  echo "ipass_min_ua = $&ipass_min"
else
  echo "operating point not regulating"
  print vreg
end
.endc
.end
