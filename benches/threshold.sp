nukta_rail threshold: tap voltage above the regulation point at which the overshoot path pulls 5 uA into vg
.include netlist/ref_core.spice

* vg is held this far below vdd, near its no-load level
.param vgdrop=0.5

* SUPPLY AND CORE
vsrc vsrc 0 {vdd}
rsup vsrc vdd 1
xdut vdd vdd 0 fb vg idac ref_core

* TAP: a start level set after the operating point, and a 70 mV ramp
vramp fb base pwl(0 0 10u 0 80u 0.07)
vbase base 0 0.42

* OUTPUT HELD, CURRENT INTO THE SOURCE IS THE NET PULL-UP
vhold vg vgset 0
vgset vgset 0 {vdd - vgdrop}

* ptat_dac input diode, nfet_01v8 21.3/16 in 27 fingers
vdac idac diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 W=21.3 L=16 nf=27
+ ad=3.2 as=3.2 pd=30.2 ps=30.2 nrd=0.0136 nrs=0.0136 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let vctat0 = v(xdut.vctat)
let idac0 = i(vdac)*1e6
let lo = vctat0 - 0.02
echo "idac_ua = $&idac0"
set vct = $&vctat0
set idac = $&idac0

* A DC sweep needs gmin stepping at every point on the extracted core, so the tap is
* ramped at 1 mV/us instead, far slower than the detector.
alter vbase dc = $&lo
tran 0.1u 80u 0 0.1u
let iup = i(vhold)*1e6
meas tran fb_zero find v(fb) when iup=0 rise=1 from=10u
meas tran fb_5u find v(fb) when iup=5 rise=1 from=10u
let offset = (fb_zero - $vct)*1000
let above_vctat = (fb_5u - $vct)*1000
let threshold = (fb_5u - fb_zero)*1000
* tap gain at mid-scale codes, K(16)*R1/(R1 + R2) from the divider table
let share = threshold/0.581/1200*100
echo "offset_mv = $&offset"
echo "threshold_tap_mv = $&above_vctat"

* A core that did not start, or a ramp that never reaches 5 uA, gives no figure.
if $idac > 1 & fb_5u > fb_zero
  echo "threshold_mv = $&threshold"
  echo "threshold_pct = $&share"
else
  echo "no threshold: core not running or the pull-up never reached 5 uA"
end
.endc
.end
