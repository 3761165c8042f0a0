divider block bench: tap fraction over every dtrim code

x1 vout 0 vdd fb_force fb_sense dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 divider

.param code=16

* SUPPLY AND OUTPUT
vsup vdd 0 {vdd}
vout vout 0 dc 1.2

* BENCH STAND-INS: ptat_dac sink and error_amp input gate
isink fb_force 0 23u
cgate fb_sense 0 200f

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
save vout fb_force fb_sense

* This line is written by cells/divider.py from the k table.
compose ktable values 1.000000 0.982656 0.965894 0.949696 0.934023 0.918874 0.904210 0.889994 0.876224 0.862863 0.849909 0.837344 0.825148 0.813302 0.801786 0.790600 0.779706 0.769123 0.758811 0.748772 0.739005 0.729490 0.720208 0.711160 0.702344 0.693743 0.685354 0.677161 0.669161 0.661337 0.653706 0.646251

* TAP FRACTION, ALL CODES
* Results go into vectors made before the first analysis, because a plain let after
* an op lands in that op's plot. kmeas starts at -1 so that a failed op shows.
let kmeas = vector(32)*0 - 1
let errworst = vector(2)*0
let c = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let kmeas[$&c] = v(fb_sense)/v(fb_force)
  let err = 100*abs(kmeas[$&c]/ktable[$&c] - 1)
  if err > errworst[0]
    let errworst[0] = err
  end
  let c = c + 1
end
if vecmin(kmeas) > 0
  let k0 = kmeas[0]
  let k16 = kmeas[16]
  let k31 = kmeas[31]
  let errpct = errworst[0]
  echo "k_code0 = $&k0"
  echo "k_code16 = $&k16"
  echo "k_code31 = $&k31"
  echo "k_err_pct = $&errpct"
else
  echo "error: an op in the code sweep failed"
end

.endc
.end
