error_amp, pass_dev and miller_comp in the regulator loop

.param iload=0
.param vctat=0.3954
.param tap=0.78
.param r2=20e3
.param r1=59e3
.param vfb={vctat/tap}
.param isink={(1.2 - (1 + r2/r1)*vfb)/r2}
.param cff_force=0
.param cff_sense=2p

* DEVICES UNDER TEST
x1 vdd 0 inp inn ibias vg error_amp
x2 vdd vg vout irep isw pass_dev
x3 vg vout 0 irep isw miller_comp
x4 vout 0 cout

* DIVIDER
* res_high_po at 325 ohm/sq on W=1, with the tap at 0.78 of R1 as at mid-scale
xr2 vout fb_force 0 sky130_fd_pr__res_high_po W=1 L={r2/325}
xr1b fb_force tap 0 sky130_fd_pr__res_high_po W=1 L={(1 - tap)*r1/325}
xr1a tap 0 0 sky130_fd_pr__res_high_po W=1 L={tap*r1/325}

* BENCH STAND-INS
* ideal sources stand in for ptat_dac (isink), ctat_gen (vctat) and ptat_gen (ibias)
* isink follows vctat so that vout stays near 1.2 V, 26 uA at the typical 0.3954 V
isink fb_force 0 {isink}
vinn inn 0 {vctat}
* ibias is PTAT like the ptat_gen output, 2 uA at 27 C
bibias ibias 0 i = 2u*(temper + 273.15)/300.15
iload vout 0 {iload}
vdd vdd 0 {vdd}
* the switch tree loads the tap with about 0.5 pF
ctree tap 0 0.5p
* feed-forward capacitor: cff_sense stands in for the divider's 2 pF MIM to the tap,
* cff_force is the rejected place across R2
cffa vout fb_force {cff_force}
cffb vout tap {cff_sense}

* LOOP BREAK
* Middlebrook injection between the tap and the amplifier input
vinj inp tap dc 0 ac 1
iinj 0 inp dc 0 ac 0

.control
set num_threads=1
save v(vout) v(inp) v(tap) i(vinj) v(vdd)
op
let vout_op = v(vout)
echo "vout_v = $&vout_op"

* VOLTAGE INJECTION
ac dec 40 1k 200meg
let tv = -v(tap)/v(inp)

* CURRENT INJECTION
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 200meg
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
meas ac f180 when tph=-180 fall=1
meas ac tmag180 find tmag when tph=-180 fall=1
meas ac t100k find tmag at=100k
let pm = 180 + ph_ugf
let gmarg = -tmag180
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
echo "gm_db = $&gmarg"
echo "t100k_db = $&t100k"

* SUPPLY REJECTION
alter @iinj[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 10k 1meg
let rej = -db(v(vout)/v(vdd))
meas ac rej_100k find rej at=100k
echo "psrr_db = $&rej_100k"
.endc
.end
