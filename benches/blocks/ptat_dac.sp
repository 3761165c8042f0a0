ptat_dac block bench: sink current over ptrim code and drain voltage

x1 vdd 0 iin isink ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 ptat_dac

.param code=16 vsink=0.5

* SUPPLY
vsup vdd 0 {vdd}

* BENCH STAND-INS: ptat_gen idac copy and the fb_force node
iref vdd iin 4.5u
vfb isink 0 {vsink}

* TRIM PINS THROUGH 1 KOHM
vt4 s4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 s3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 s2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 s1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 s0 0 {vdd*(code - 2*floor(code/2))}
rt4 s4 ptrim4 1k
rt3 s3 ptrim3 1k
rt2 s2 ptrim2 1k
rt1 s1 ptrim1 1k
rt0 s0 ptrim0 1k

.control
set num_threads=1
save i(vfb) iin x1.src_diode @m.x1.xmd.msky130_fd_pr__nfet_01v8[vth]

* Results go into vectors made before the first analysis, because a plain let after
* an op lands in that op's plot. They start at -1 so that a failed op shows.
let sink = vector(3)*0 - 1
let vov = vector(2)*0 - 1
let load = vector(2)*0 - 1

* CODES 0, 16, 31 AT 0.5 V
let index = 0
foreach code 0 16 31
  alterparam code = $code
  reset
  op
  let sink[$&index] = -i(vfb)*1e6
  if $code = 16
    let vov[0] = 1000*(v(iin) - v(x1.src_diode) - @m.x1.xmd.msky130_fd_pr__nfet_01v8[vth])
  end
  let index = index + 1
end

* COMPLIANCE AT CODE 31
alterparam code = 31
alterparam vsink = 0.33
reset
op
let load[0] = -i(vfb)
alterparam vsink = 0.7
reset
op
let load[1] = -i(vfb)

* FIGURES
if vecmin(sink) > 0
  let i0 = sink[0]
  let i16 = sink[1]
  let i31 = sink[2]
  let step = 100*(i31 - i0)/31/i16
  echo "isink_ua_code0 = $&i0"
  echo "isink_ua_code16 = $&i16"
  echo "isink_ua_code31 = $&i31"
  echo "step_pct = $&step"
else
  echo "error: an op at codes 0, 16 or 31 failed"
end
if vov[0] > 0
  let vovmv = vov[0]
  echo "vov_mv = $&vovmv"
else
  echo "error: no diode overdrive"
end
if vecmin(load) > 0
  let compliance = 100*abs(load[1] - load[0])/load[1]
  echo "compliance_pct = $&compliance"
else
  echo "error: compliance op failed"
end
.endc
.end
