pass_dev drive current, no-load gate drive, off leakage and gate capacitance

* FULL ON
* vg at 0.1 V and 0.2 V across the device, with a small AC signal on the gate
x1 vdd vg vout irep isw pass_dev
vrep irep 0 0
vsw isw 0 0
vdd vdd 0 {vdd}
vg vg 0 dc 0.1 ac 1
vout vout 0 {vdd - 0.2}

* FULL ON AT THE OUTPUT
* vg at 0.1 V, source at the pin behind 1 Ohm carrying 5 mA, drain at 1.2 V
x4 vpin4 vg4 vout4 irep4 isw4 pass_dev
vrep4 irep4 0 0
vsw4 isw4 0 0
vpin4 vpin4 0 {vdd - 5m}
vg4 vg4 0 0.1
vout4 vout4 0 1.2

* OFF
* vg at vdd and vout at 1.2 V
x2 vdd vdd vout2 irep2 isw2 pass_dev
vrep2 irep2 0 0
vsw2 isw2 0 0
vout2 vout2 0 1.2

* NO LOAD
* The macro's no-load pass current runs from 37 to 62 uA at fast_hot over the trim
* codes (headroom bench). vsg is swept from 0 V with the drain at 1.19 V, as in the macro at fast_hot.
x3 vdd vg3 vout3 irep3 isw3 pass_dev
vrep3 irep3 0 0
vsw3 isw3 0 0
vsg3 vdd vg3 dc 0
vout3 vout3 0 1.19

.control
set num_threads=1
save i(vout) i(vout2) i(vout4) i(vg) i(vout3)
op
let id = i(vout)*1e3
let id_load = i(vout4)*1e3
let leak = i(vout2)*1e9
echo "id_ma = $&id"
echo "id_load_ma = $&id_load"
echo "leak_na = $&leak"

ac lin 1 1meg 1meg
let cg = abs(imag(i(vg)))/(2*pi*frequency)*1e12
let cgate_pf = cg
echo "cgate_pf = $&cgate_pf"

* A failed meas leaves its name undefined here, and the echo then voids the run.
dc vsg3 0 1.2 1m
meas dc vsg_low when i(vout3)=37u
meas dc vsg_high when i(vout3)=62u
echo "vsg_noload_low_v = $&vsg_low"
echo "vsg_noload_high_v = $&vsg_high"
.endc
.end
