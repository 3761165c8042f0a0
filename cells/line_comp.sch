v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=lcen}
C {opin.sym} -400 -80 0 0 {name=p4 lab=iout}
T {W/L 20/8: carries (vdd - Vsg)/R4, 0.9 to 1.3 uA at 1.98 V, long for matching and flicker noise} -80 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 2/8: a tenth of MPD, about 0.17 uA/V into fb_force} 220 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPO W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=iout}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 0.42/1: holds pd at vdd while lcen is low, so MPO is off} 520 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPU W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=lcen}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 1/1: opens R4 while lcen is low} 820 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSW W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=lcen}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {R4: ten 0.35 x 78 um strips, about 740 kOhm} 1120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R4_0
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R4_1
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l20 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1400 30 0 0 {name=l21 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R4_2
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1600 30 0 0 {name=l24 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1580 0 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R4_3
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l26 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1800 30 0 0 {name=l27 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R4_4
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 sig_type=std_logic lab=r4}
C {lab_pin.sym} 2000 30 0 0 {name=l30 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1980 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 0 0 {name=R4_5
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l32 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2200 30 0 0 {name=l33 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2180 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=R4_6
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l35 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2400 30 0 0 {name=l36 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2380 0 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 0 0 0 {name=R4_7
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l38 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2600 30 0 0 {name=l39 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2580 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=R4_8
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l41 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2800 30 0 0 {name=l42 sig_type=std_logic lab=r9}
C {lab_pin.sym} 2780 0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 0 0 {name=R4_9
L=78
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l44 sig_type=std_logic lab=r9}
C {lab_pin.sym} 3000 30 0 0 {name=l45 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2980 0 0 0 {name=l46 sig_type=std_logic lab=vss}
