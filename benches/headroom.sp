nukta_rail headroom: vdd - vg at no load, mid-scale codes and both trim ends
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param dcode=16
.param pcode=16

* SUPPLY AND PINS
vsrc vsrc 0 dc {vdd}
rsup vsrc vdd 1
xtrim vsrc 0 d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode={dcode} pcode={pcode}
xdut vdd 0 vout d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

.control
set num_threads=1

* Results go into vectors made before the first analysis, because a plain let after
* an op lands in that op's plot. They start at -1 so that a failed op shows.
let vsg = vector(3)*0 - 1
let ipass = vector(3)*0 - 1
let vreg = vector(3)*0 - 1

* Each dtrim end is paired with the opposite ptrim end, which keeps vout near 1.2 V.
let index = 0
foreach dcode 16 0 31
  alterparam dcode = $dcode
  if $dcode = 0
    alterparam pcode = 31
  end
  if $dcode = 31
    alterparam pcode = 0
  end
  reset
  op
  let vreg[$&index] = v(vout)
  let vsg[$&index] = v(vdd) - v(xdut.xloop.vg)
  let ipass[$&index] = @m.xdut.xloop.xpass.xmpass.msky130_fd_pr__pfet_01v8[id] * 1e6
  let index = index + 1
end

* FIGURES
* An operating point off regulation (a dead core, for instance) gives no figure.
let off = abs(vreg - 1.2)
if vecmax(off) < 0.12
  let vsg_mid = vsg[0]
  let vsg_d0 = vsg[1]
  let vsg_d31 = vsg[2]
  let vsg_min = vecmin(vsg)
  let i_mid = abs(ipass[0])
  let i_d0 = abs(ipass[1])
  let i_d31 = abs(ipass[2])
  echo "vsg_mid_v = $&vsg_mid"
  echo "vsg_dtrim0_v = $&vsg_d0"
  echo "vsg_dtrim31_v = $&vsg_d31"
  echo "vsg_v = $&vsg_min"
  echo "ipass_mid_ua = $&i_mid"
  echo "ipass_dtrim0_ua = $&i_d0"
  echo "ipass_dtrim31_ua = $&i_d31"
else
  echo "operating point not regulating"
  print vreg
end
.endc
.end
