v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L 400/0.18, 80 fingers of 5 um: 5 mA with vg near 0.25 V at ss, -40 C, 1.5 V, and vdd - vg above 0.3 V at ff, 125 C, 1.98 V with the 35 uA of no load. L 0.18 for the lower off leakage at ff and 125 C} -160 60 0 0 0.2 0.2 {}
T {replicas, one finger cut to 1/300 and 1/357 of the pass device: their drain currents follow the load for the nulling resistor and the capacitor switch in miller_comp} 240 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=vg}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vout}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=irep}
C {iopin.sym} -300 20 0 0 {name=p5 lab=isw}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPASS W=400 L=0.18 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MREP W=1.33 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=irep}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MRSW W=1.12 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=isw}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
