ctat_gen block bench: Vctat over temperature, bias current and supply, and its noise

x1 vdd 0 start iamp ictat idac ptat_gen
x2 vdd 0 start startup
x3 vdd 0 ibias vctat ctat_gen

.param dib=0

* SUPPLY THROUGH 1 OHM
vsup vsrc 0 {vdd} ac 1
rsup vsrc vdd 1

* BIAS FROM ptat_gen, WITH A BENCH CURRENT ADDED FOR THE +-20 % RUNS
vbias ictat ibias 0
iextra vdd ibias {dib}

* LOADS
xamp iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xdac idac idac 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* SUPPLY READ-BACK
vlevel vdd_value 0 {vdd}

.control
set num_threads=1
save vctat ibias vdd_value i(vbias)

* Results go into vectors made before the first analysis; they start at -1 so that a
* failed run shows.
let corner = vector(3)*0 - 1
let sweep = vector(2)*0 - 1
let bias = vector(2)*0 - 1
let vnoise = vector(2)*0 - 1
let line = vector(2)*0 - 1

* AT THE CORNER
op
let corner[0] = v(vctat)
let corner[1] = i(vbias)
let corner[2] = v(vdd_value) - v(ibias)

* TEMPERATURE
dc temp -40 125 5
let sweep[0] = v(vctat)[0]
let sweep[1] = v(vctat)[33]

* LINE
dc vsup 1.5 1.98 0.48
let line[0] = v(vctat)[0]
let line[1] = v(vctat)[1]

* BIAS +-20 %
let step = 0.2*corner[1]
set step_s = $&step
alterparam dib = $step_s
reset
op
let bias[0] = v(vctat)
alterparam dib = -$step_s
reset
op
let bias[1] = v(vctat)

* NOISE 0.1 HZ TO 10 KHZ
alterparam dib = 0
reset
noise v(vctat) vsup dec 20 0.1 10k
let vnoise[0] = onoise_total

* FIGURES
* The bias comes from the self-biased generator, so a dead core is flagged rather than printed.
if corner[1] > 0.3e-6
  let vmv = 1000*corner[0]
  let headroom = 1000*corner[2]
  echo "vctat_mv = $&vmv"
  echo "headroom_mv = $&headroom"
else
  echo "error: no bias current, the PTAT core did not start or the op failed"
end
if vecmin(sweep) > 0
  let slope = 1000*(sweep[1] - sweep[0])/165
  echo "slope_mv_per_k = $&slope"
else
  echo "error: the temperature sweep failed"
end
if vecmin(bias) > 0
  let dv = 1000*(bias[0] - bias[1])
  echo "dvctat_mv = $&dv"
else
  echo "error: an op with the bias changed failed"
end
if vecmin(line) > 0
  let lmv = 1000*(line[1] - line[0])/0.48
  echo "vctat_line_mv_per_v = $&lmv"
else
  echo "error: the line sweep failed"
end
if vnoise[0] > 0
  let vn = 1e6*vnoise[0]
  echo "vctat_noise_uvrms = $&vn"
else
  echo "error: the noise run failed"
end
.endc
.end
