divider block bench: switch tree resistance from the selected tap to fb_sense

x1 vout 0 vdd fb_force fb_sense dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 divider

.param code=0
.param iprobe=0

* SUPPLY AND OUTPUT
vsup vdd 0 {vdd}
vout vout 0 1.2

* BENCH STAND-INS: ptat_dac sink, and a probe current into fb_sense
isink fb_force 0 23u
iprobe 0 fb_sense {iprobe}

* TRIM PINS THROUGH 1 KOHM
vt4 s4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 s3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 s2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 s1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 s0 0 {vdd*(code - 2*floor(code/2))}
rt4 s4 dtrim4 1k
rt3 s3 dtrim3 1k
rt2 s2 dtrim2 1k
rt1 s1 dtrim1 1k
rt0 s0 dtrim0 1k

.control
set num_threads=1
save fb_sense fb_force x1.tap31

* Results go into vectors made before the first analysis, because a plain let after
* an op lands in that op's plot. They start at -1 so that a failed op shows.
let drop = vector(4)*0 - 1

* CODE 0 SELECTS FB_FORCE
alterparam code = 0
alterparam iprobe = 0
reset
op
let drop[0] = v(fb_sense) - v(fb_force)
alterparam iprobe = 100n
reset
op
let drop[1] = v(fb_sense) - v(fb_force)

* CODE 31 SELECTS THE LOWEST TAP
alterparam code = 31
alterparam iprobe = 0
reset
op
let drop[2] = v(fb_sense) - v(x1.tap31)
alterparam iprobe = 100n
reset
op
let drop[3] = v(fb_sense) - v(x1.tap31)

* FIGURES
* The probe raises fb_sense above the tap, so a drop that did not grow means a failed op.
if drop[1] > drop[0]
  let r0 = (drop[1] - drop[0])/100n/1000
  echo "tree_kohm_code0 = $&r0"
else
  echo "error: no probe drop at code 0"
end
if drop[3] > drop[2]
  let r31 = (drop[3] - drop[2])/100n/1000
  echo "tree_kohm_code31 = $&r31"
else
  echo "error: no probe drop at code 31"
end
.endc
.end
