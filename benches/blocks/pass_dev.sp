pass_dev drive current, off leakage and gate capacitance

* FULL ON
* vg at 0.1 V and 0.2 V across the device, with a small AC signal on the gate
x1 vdd vg vout irep isw pass_dev
vrep irep 0 0
vsw isw 0 0
vdd vdd 0 {vdd}
vg vg 0 dc 0.1 ac 1
vout vout 0 {vdd - 0.2}

* OFF
* vg at vdd and vout at 1.2 V
x2 vdd vdd vout2 irep2 isw2 pass_dev
vrep2 irep2 0 0
vsw2 isw2 0 0
vout2 vout2 0 1.2

.control
set num_threads=1
save i(vout) i(vout2) i(vg)
op
let id = i(vout)*1e3
let leak = i(vout2)*1e9
echo "id_ma = $&id"
echo "leak_na = $&leak"

ac lin 1 1meg 1meg
let cg = abs(imag(i(vg)))/(2*pi*frequency)*1e12
let cgate_pf = cg
echo "cgate_pf = $&cgate_pf"
.endc
.end
