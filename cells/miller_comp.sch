v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {40 x 40 um: 3.2 pF, sized for 50 deg at dtrim 0 and no load. Gm/Cc sets the loop gain at 100 kHz} 40 -10 0 0 0.2 0.2 {}
T {W/L 0.35/12: about 12.8 kOhm, zero near 3.9 MHz, Gm*beta*Rz about 0.65 at 93 uS. Balances 52 deg at dtrim 0 against 12.4 dB of gain margin at 2 mA} 40 190 0 0 0.2 0.2 {}
T {body to vss, where the drawn poly's substrate capacitance goes} 40 250 0 0 0.2 0.2 {}
T {wire load estimate} 300 110 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vg}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vout}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mid}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RZ W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {capa.sym} 300 80 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 50 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 110 0 0 {name=l7 sig_type=std_logic lab=vout}
