v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L 150/0.15, 30 fingers of 5 um: 3.7 mA at vg 0.1 V, Vsd 0.2 V, ss -40 C 1.5 V; wider only adds gate capacitance} -160 50 0 0 0.2 0.2 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=vg}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPASS W=150 L=0.15 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
