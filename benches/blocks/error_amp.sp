error_amp open-loop gain, transconductance, current and unbiased output

.param vctat=0.42

* AMPLIFIER UNDER TEST
* pass_dev, miller_comp and cout load vg as in the regulator
x1 vdd 0 inp inn ibias vg error_amp
x2 vdd vg vout irep isw pass_dev
x3 vg vout 0 irep isw miller_comp
x4 vout 0 cout
vdd vdd 0 {vdd}
ibias ibias 0 2u
vinn inn 0 {vctat}

* BENCH STAND-INS
* ideal divider and sink for the divider and ptat_dac, set so that vout sits near 1.2 V
rtop vout fbdc {100k*(1 - vctat/1.2)}
rbot fbdc 0 {100k*vctat/1.2}
isink vout 0 23u

* DC LOOP
* the 1 MH choke closes the loop at DC only, the 1 F capacitor brings the AC input
lchoke fbdc inp 1meg
cin inp vin 1
vin vin 0 dc 0 ac 1

* TRANSCONDUCTANCE COPY
* a second amplifier sees the same DC inputs, and its output is held at the loop's vg
x5 vdd2 0 inp2 inn ibias2 vg2 error_amp
vdd2 vdd2 0 {vdd}
ibias2 ibias2 0 2u
rhold vg vghold 1g
chold vghold 0 1
ehold vg2sense 0 vghold 0 1
vhold vg2 vg2sense dc 0
rinp inp inphold 1g
cinp inphold 0 1
einp inp2 vin2 inphold 0 1
vin2 vin2 0 dc 0 ac 1

* UNBIASED COPY
* ibias left open, vg must sit at vdd so the pass device stays off
x6 vdd 0 inp3 inn ibias3 vg3 error_amp
x7 vdd vg3 vout3 irep3 isw3 pass_dev
x8 vg3 vout3 0 irep3 isw3 miller_comp
rload3 vout3 0 65k
vinp3 inp3 0 {vctat}

* POWER-UP COPY
* supply ramps in 1 us with ibias still open, vout must stay low
x9 vdd4 0 inp4 inn ibias4 vg4 error_amp
x10 vdd4 vg4 vout4 irep4 isw4 pass_dev
x11 vg4 vout4 0 irep4 isw4 miller_comp
x12 vout4 0 cout
rload4 vout4 0 65k
vinp4 inp4 0 {vctat}
vdd4 vdd4 0 pwl(0 0 1u {vdd})

.control
set num_threads=1
save v(vg) v(inp) v(inn) v(vg3) i(vdd2) i(vhold) v(vout) v(vout4) v(vg4)
op
let iq = -i(vdd2)*1e6
let offset = (v(inp) - v(inn))*1e3
let vgu = v(vg3)
let vo = v(vout)
echo "iq_ua = $&iq"
echo "offset_mv = $&offset"
echo "vg_unbiased_v = $&vgu"
echo "vout_v = $&vo"

ac dec 20 1 1g
let gain = db(v(vg))
let gmag = mag(i(vhold))
meas ac gain_10hz find gain at=10
meas ac gm_s find gmag at=10
let gm_us = gm_s*1e6
let gm_half = gm_s/sqrt(2)
meas ac gm_f3db_hz when gmag=gm_half fall=1
let gm_f3db_mhz = gm_f3db_hz/1e6
echo "dc_gain_db = $&gain_10hz"
echo "gm_us = $&gm_us"
echo "gm_f3db_mhz = $&gm_f3db_mhz"

tran 10n 5u
meas tran vout4_peak max v(vout4) from=0 to=5u
meas tran vg4_end find v(vg4) at=5u
echo "vout_unbiased_peak_v = $&vout4_peak"
echo "vg_unbiased_ramp_v = $&vg4_end"
.endc
.end
