ref_core: PTAT current into the DAC's input diode after a supply ramp

.param ramp=1u

* SUPPLY THROUGH 1 OHM, START-UP BRANCH ON THE SAME SUPPLY
vsrc vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1
xdut vdd vdd 0 fb_sense vg idac ref_core

* AMPLIFIER INPUT NEAR VCTAT, OUTPUT INTO THE PASS GATE'S ESTIMATED LOAD
vsense fb_sense 0 0.42
cvg vg 0 20f

* ptat_dac input diode, nfet_01v8 21.3/16 in 27 fingers
vdac idac diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 W=21.3 L=16 nf=27
+ ad=3.2 as=3.2 pd=30.2 ps=30.2 nrd=0.0136 nrs=0.0136 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vdac) v(diode)
tran 20n 80u
meas tran idac avg i(vdac) from=60u to=80u
meas tran vdiode avg v(diode) from=60u to=80u
let idac_ua = idac * 1e6
echo "idac_ua = $&idac_ua"
echo "diode_v = $&vdiode"
.endc
.end
