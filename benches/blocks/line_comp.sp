line_comp block bench: off current with lcen low at the corner's supply, then output current against supply with lcen high

x1 vdd 0 lcen iout line_comp

.param vsup={vdd} on=0

* SUPPLY
vsup vdd 0 {vsup}

* BENCH STAND-INS: fb_force held at its level, lcen driven through 1 kOhm
vfb iout 0 0.6
vlc slc 0 {vsup*on}
rlc slc lcen 1k

.control
set num_threads=1
save i(vfb) i(vsup)

* Results go into vectors made before the first analysis, because a plain let after
* an op lands in that op's plot. They start at -1 so that a failed op shows.
let idle = vector(2)*0 - 1
let out = vector(2)*0 - 1
let supply = vector(2)*0 - 1
let index = 0

* LCEN LOW AT THE CORNER'S SUPPLY
op
let idle[0] = i(vfb)*1e9
let idle[1] = -i(vsup)*1e9

* LCEN HIGH AT 1.5 AND 1.98 V
alterparam on = 1
foreach v 1.5 1.98
  alterparam vsup = $v
  reset
  op
  let out[$&index] = i(vfb)*1e6
  let supply[$&index] = -i(vsup)*1e6
  let index = index + 1
end

* FIGURES
* A supply current below zero is the -1 left by a failed op, not a leakage.
if idle[1] >= 0
  let off_out = idle[0]
  let off_supply = idle[1]
  echo "off_out_na = $&off_out"
  echo "off_supply_na = $&off_supply"
else
  echo "error: no operating point with lcen low"
end
if vecmin(out) > 0
  let i15 = out[0]
  let i198 = out[1]
  let slope = (out[1] - out[0])/0.48
  let branch = supply[1]
  echo "iout_ua_1v5 = $&i15"
  echo "iout_ua_1v98 = $&i198"
  echo "slope_ua_per_v = $&slope"
  echo "branch_ua = $&branch"
else
  echo "error: no output current with lcen high"
end
.endc
.end
