startup block bench: supply ramp from 0 V, PTAT settling and the current left in the start-up branch

x1 vdd 0 start iamp ictat idac ptat_gen
x2 vdd_su 0 start startup
x3 vdd 0 ictat vctat ctat_gen

.param ramp=1u

* SUPPLY RAMP THROUGH 1 OHM
vsup vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
vsu vdd vdd_su 0

* LOADS
xamp iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xdac idac idac 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* PARAMETER READ-BACK
vramp ramp_value 0 {ramp}
vlevel vdd_value 0 {vdd}

.control
set num_threads=1
* Gear integration keeps the supply-source currents free of trapezoidal ringing.
option method=gear

* TIMING FROM THE PARAMETERS
op
let tr = v(ramp_value)
let level = v(vdd_value)
let t0 = tr
if level > 1.5
  let t0 = tr*1.5/level
end
let tstop = tr + 60u
let tmax = tr/2000
if tmax > 20n
  let tmax = 20n
end
set t0_s = $&t0
set tstop_s = $&tstop
set tmax_s = $&tmax

* RAMP
save i(vsu) @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
tran $tmax_s $tstop_s 0 $tmax_s
let ib = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let n = length(ib)
let ifinal = ib[n-1]

* FIGURES
* settle_us is the last sample outside +-2 % of the final current, from t0.
if ifinal > 0.5e-6
  let outside = abs(ib - ifinal) gt 0.02*ifinal
  let tlast = vecmax(time*outside)
  let settle = (tlast - $t0_s)*1e6
  if settle < 0
    let settle = 0
  end
  let branch = i(vsu)[n-1]*1e9
  let final = ifinal*1e6
  echo "settle_us = $&settle"
  echo "branch_na = $&branch"
  echo "final_ua = $&final"
else
  let settle = 2*($tstop_s - $t0_s)*1e6
  let final = ifinal*1e6
  let branch = i(vsu)[n-1]*1e9
  echo "error: the PTAT core did not start"
  echo "settle_us = $&settle"
  echo "branch_na = $&branch"
  echo "final_ua = $&final"
end
.endc
.end
