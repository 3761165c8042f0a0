v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {27 x 30.3/30.3: 50 pF on metal 3, the plate next to the substrate goes to vss} 40 -10 0 0 0.2 0.2 {}
T {same footprint stacked on C1, pins swapped so that metal 4 is vout and metal 3 and 5 are vss} 340 -10 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30.3 L=30.3 MF=27 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_2 W=30.3 L=30.3 MF=27 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vout}
