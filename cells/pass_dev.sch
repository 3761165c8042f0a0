v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L 180/0.16, 36 fingers of 5 um: 5.1 mA at vg 0.1 V with the drain at 1.2 V, ss -40 C 1.5 V. L 0.16 rather than 0.15 cuts the leakage at ff 125 C by 2.7x, so the 38 to 49 uA no-load current needs vdd - vg of 0.32 V or more and the amplifier pull-up stays saturated. A longer L lowers gds further, which costs no-load phase margin} -160 50 0 0 0.2 0.2 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=vg}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPASS W=180 L=0.16 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
