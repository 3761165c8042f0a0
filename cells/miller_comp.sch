v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {31 x 31 um, about 1.9 pF: sets the unity-gain frequency under load, where CC2 is switched out} 40 -60 0 0 0.2 0.2 {}
T {36 x 36 um, about 2.6 pF: added at no load and light load, where the pass device's pole is lowest} 340 -60 0 0 0.2 0.2 {}
T {W/L 0.35/40, about 43 kOhm: the zero that gives the no-load lead, where the pass device carries only the no-load current} 40 190 0 0 0.2 0.2 {}
T {body to vss, where the drawn poly's substrate capacitance goes} 40 250 0 0 0.2 0.2 {}
T {load-dependent part of Rz: the replica current, mirrored 2:1 into MPD, sets the gate drive of MPZ, so Gm times Rz stays near 0.5 as the amplifier's Gm and the load rise} 340 190 0 0 0.2 0.2 {}
T {switch for CC2: on while sg is low, below about 0.6 mA of load. Regular threshold, because an lvt switch conducts at 125 C with cs near sg, on a return to light load and under load at 1.5 V, where isw reaches only 1.35 V} 340 430 0 0 0.2 0.2 {}
T {wire load estimates} 700 520 0 0 0.2 0.2 {}
T {keeper for cs: a weak diode, so that its leakage near mid leaves CC2 out of the loop while MPS is off. It clamps cs below mid, where a power-up or supply dip under load leaves cs near -1 V, and CC2 would then kick vout down by about 0.5 V when the load falls} 340 650 0 0 0.2 0.2 {}
T {gate drive of MPS: a minimum inverter on isw (MPI, MNI) gives swn, high at light load} 340 850 0 0 0.2 0.2 {}
T {pulls sg up to isw under load. Its gate on cs holds sg a threshold above cs while vg carries cs up on a return to light load, so MPS stays off until MNS has pulled sg down. Body on sg, so that sg above isw forward biases no junction} 340 1050 0 0 0.2 0.2 {}
T {enables MNS at light load only. The copy in MNS grows with the load, and under load it would hold sg below isw and leave MPS partly on} 940 850 0 0 0.2 0.2 {}
T {W/L 0.42/8, 1/19 of MND: sinks about 0.1 uA from sg at 0.1 mA of load. With MCS, sg falls through the turn-on of MPS at about 0.1 V/us, and a cs left above mid follows it down, so CC2 draws about 0.3 uA from vg instead of dumping its charge in a few hundred ns} 940 1050 0 0 0.2 0.2 {}
T {10 x 10 um gate, about 0.85 pF: sets the slope of sg together with MNS. Without it the return overshoots by up to 105 mV at fast_hot} 1340 1050 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vg}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vout}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
C {iopin.sym} -300 20 0 0 {name=p4 lab=irep}
C {iopin.sym} -300 60 0 0 {name=p5 lab=isw}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CC2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=cs}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RZ W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MND W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l_MND_t sig_type=std_logic lab=irep}
C {lab_pin.sym} 280 300 0 0 {name=l_MND_g sig_type=std_logic lab=irep}
C {lab_pin.sym} 320 330 0 0 {name=l_MND_b2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l_MND_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNM W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l_MNM_t sig_type=std_logic lab=rzg}
C {lab_pin.sym} 480 300 0 0 {name=l_MNM_g sig_type=std_logic lab=irep}
C {lab_pin.sym} 520 330 0 0 {name=l_MNM_b2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l_MNM_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MPD W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l_MPD_t sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 200 0 0 {name=l_MPD_g sig_type=std_logic lab=rzg}
C {lab_pin.sym} 720 230 0 0 {name=l_MPD_b2 sig_type=std_logic lab=rzg}
C {lab_pin.sym} 720 200 0 0 {name=l_MPD_b sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MPZ W=24 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l_MPZ_t sig_type=std_logic lab=vout}
C {lab_pin.sym} 880 200 0 0 {name=l_MPZ_g sig_type=std_logic lab=rzg}
C {lab_pin.sym} 920 230 0 0 {name=l_MPZ_b2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 200 0 0 {name=l_MPZ_b sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPS W=40 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l_MPS_t sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 500 0 0 {name=l_MPS_g sig_type=std_logic lab=sg}
C {lab_pin.sym} 320 530 0 0 {name=l_MPS_b2 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 500 0 0 {name=l_MPS_b sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=MPK W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l_MPK_t sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 700 0 0 {name=l_MPK_g sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 730 0 0 {name=l_MPK_b2 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 700 0 0 {name=l_MPK_b sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MNF W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l_MNF_t sig_type=std_logic lab=isw}
C {lab_pin.sym} 480 500 0 0 {name=l_MNF_g sig_type=std_logic lab=vout}
C {lab_pin.sym} 520 530 0 0 {name=l_MNF_b2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l_MNF_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 500 0 0 {name=MPD2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l_MPD2_t sig_type=std_logic lab=isw}
C {lab_pin.sym} 680 500 0 0 {name=l_MPD2_g sig_type=std_logic lab=vout}
C {lab_pin.sym} 720 530 0 0 {name=l_MPD2_b2 sig_type=std_logic lab=vout}
C {lab_pin.sym} 720 500 0 0 {name=l_MPD2_b sig_type=std_logic lab=vout}
C {capa.sym} 800 600 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 0 {name=l_cw1_t sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 630 0 0 {name=l_cw1_b sig_type=std_logic lab=vss}
C {capa.sym} 900 600 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 570 0 0 {name=l_cw2_t sig_type=std_logic lab=cs}
C {lab_pin.sym} 900 630 0 0 {name=l_cw2_b sig_type=std_logic lab=vss}
C {capa.sym} 1000 600 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 570 0 0 {name=l_cw3_t sig_type=std_logic lab=rzg}
C {lab_pin.sym} 1000 630 0 0 {name=l_cw3_b sig_type=std_logic lab=vss}
C {capa.sym} 1100 600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 570 0 0 {name=l_cw4_t sig_type=std_logic lab=isw}
C {lab_pin.sym} 1100 630 0 0 {name=l_cw4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPI W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l_MPI_t sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 900 0 0 {name=l_MPI_g sig_type=std_logic lab=isw}
C {lab_pin.sym} 320 930 0 0 {name=l_MPI_b2 sig_type=std_logic lab=swn}
C {lab_pin.sym} 320 900 0 0 {name=l_MPI_b sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l_MNI_t sig_type=std_logic lab=swn}
C {lab_pin.sym} 480 900 0 0 {name=l_MNI_g sig_type=std_logic lab=isw}
C {lab_pin.sym} 520 930 0 0 {name=l_MNI_b2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l_MNI_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=MPU W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_MPU_t sig_type=std_logic lab=isw}
C {lab_pin.sym} 280 1100 0 0 {name=l_MPU_g sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 1130 0 0 {name=l_MPU_b2 sig_type=std_logic lab=sg}
C {lab_pin.sym} 320 1100 0 0 {name=l_MPU_b sig_type=std_logic lab=sg}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNX W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l_MNX_t sig_type=std_logic lab=sg}
C {lab_pin.sym} 880 900 0 0 {name=l_MNX_g sig_type=std_logic lab=swn}
C {lab_pin.sym} 920 930 0 0 {name=l_MNX_b2 sig_type=std_logic lab=sgs}
C {lab_pin.sym} 920 900 0 0 {name=l_MNX_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MNS W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l_MNS_t sig_type=std_logic lab=sgs}
C {lab_pin.sym} 880 1100 0 0 {name=l_MNS_g sig_type=std_logic lab=irep}
C {lab_pin.sym} 920 1130 0 0 {name=l_MNS_b2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1100 0 0 {name=l_MNS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MCS W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l_MCS_t sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l_MCS_g sig_type=std_logic lab=sg}
C {lab_pin.sym} 1320 1130 0 0 {name=l_MCS_b2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l_MCS_b sig_type=std_logic lab=vss}
C {capa.sym} 1200 600 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 570 0 0 {name=l_cw5_t sig_type=std_logic lab=sg}
C {lab_pin.sym} 1200 630 0 0 {name=l_cw5_b sig_type=std_logic lab=vss}
