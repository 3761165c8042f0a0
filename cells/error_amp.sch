v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L 8/4: bias diode for the 2 uA sunk from ibias, long so the copies hold their ratio at 1.5 V} -120 -480 0 0 0.2 0.2 {}
T {W/L 13/4: 1.6 x the diode, about 3.3 uA tail} 200 -480 0 0 0.2 0.2 {}
T {W/L 0.42/2: about 0.2 uA for the cascode bias} 500 -480 0 0 0.2 0.2 {}
T {W/L 4/1 standard Vt: long for ro, narrow to keep the pg pole above 60 MHz} 820 -480 0 0 0.2 0.2 {}
T {same as MP1} 1180 -480 0 0 0.2 0.2 {}
T {W/L 0.42/8: weak pull-up, only wins while vcn is low} 1420 -480 0 0 0.2 0.2 {}
T {W/L 20/1, 2 fingers: weak inversion at 1.8 uA, tail still 0.1 V above x1 at 0.3 V input and 125 C} 160 -280 0 0 0.2 0.2 {}
T {same as MIN} 580 -280 0 0 0.2 0.2 {}
T {W/L 6/0.5: low Vgs keeps MN1 out of triode} 1100 -280 0 0 0.2 0.2 {}
T {same as MC1} 1480 -280 0 0 0.2 0.2 {}
T {W/L 4.2/0.7 lvt: low x level for the 0.3 V input. Twice the area of 3/0.5 at the same W/L, because the match of the loads and the cross-coupled pair sets most of the loop's UGF and phase margin spread} -120 70 0 0 0.2 0.2 {}
T {W/L 2.31/0.7: 0.55 of the diode, first-stage gain near 3. Its match to the diode sets that gain, so its area is doubled with the loads} 200 70 0 0 0.2 0.2 {}
T {same as MX1} 580 70 0 0 0.2 0.2 {}
T {same as ML1} 880 70 0 0 0.2 0.2 {}
T {W/L 7.56/0.7: 1.8 x the diode, about 1.9 uA per output branch. Area doubled with the loads for the match of the output current} 1100 70 0 0 0.2 0.2 {}
T {same as MN1} 1480 70 0 0 0.2 0.2 {}
T {W/L 0.42/8: vcn about 0.75 V at 0.2 uA} -120 270 0 0 0.2 0.2 {}
T {W/L 0.42/1: pulls u low as soon as vcn rises} 200 270 0 0 0.2 0.2 {}
T {W/L 0.42/1: grounds pg while unbiased so MP2 pulls vg to vdd} 500 270 0 0 0.2 0.2 {}
T {W/L 0.42/2: about 0.25 uA holds pgu at vdd once biased} 1720 -480 0 0 0.2 0.2 {}
T {W/L 1/1 lvt: conducts from vdd near 0.5 V, before the pass device} 2020 -480 0 0 0.2 0.2 {}
T {W/L 0.42/0.5 lvt: grounds pgu while unbiased} 800 270 0 0 0.2 0.2 {}
T {5 x 5 um: lifts u with a fast supply ramp} 1100 270 0 0 0.2 0.2 {}
T {wire load estimate} 15 440 0 0 0.15 0.15 {}
T {wire load estimate} 215 440 0 0 0.15 0.15 {}
T {wire load estimate} 415 440 0 0 0.15 0.15 {}
T {wire load estimate} 615 440 0 0 0.15 0.15 {}
T {wire load estimate} 815 440 0 0 0.15 0.15 {}
T {wire load estimate} 1015 440 0 0 0.15 0.15 {}
T {wire load estimate} 1215 440 0 0 0.15 0.15 {}
T {wire load estimate} 1415 440 0 0 0.15 0.15 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -440 0 0 {name=p6 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MT W=13 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -370 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MS W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -370 0 0 {name=l11 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -370 0 0 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -370 0 0 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 -400 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MU2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 -370 0 0 {name=l23 sig_type=std_logic lab=u}
C {lab_pin.sym} 1520 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MIN W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -200 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -170 0 0 {name=l27 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 -200 0 0 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MIP W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 -170 0 0 {name=l31 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 -200 0 0 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MC1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MC2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1480 -200 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 -170 0 0 {name=l39 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1520 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=ML1 W=4.2 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MX1 W=2.31 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l46 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MX2 W=2.31 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l49 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 0 0 0 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=ML2 W=4.2 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l53 sig_type=std_logic lab=x2}
C {lab_pin.sym} 880 0 0 0 {name=l54 sig_type=std_logic lab=x2}
C {lab_pin.sym} 920 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN1 W=7.56 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN2 W=7.56 L=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l61 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1520 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MD W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 200 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MU1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l69 sig_type=std_logic lab=u}
C {lab_pin.sym} 280 200 0 0 {name=l70 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l73 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 200 0 0 {name=l74 sig_type=std_logic lab=u}
C {lab_pin.sym} 620 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 0 400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l77 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 430 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 200 400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l79 sig_type=std_logic lab=x2}
C {lab_pin.sym} 200 430 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l81 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 430 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 430 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 800 400 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l85 sig_type=std_logic lab=vg}
C {lab_pin.sym} 800 430 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1000 400 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 0 {name=l87 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1000 430 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 1200 400 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 0 {name=l89 sig_type=std_logic lab=u}
C {lab_pin.sym} 1200 430 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MSU W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 -370 0 0 {name=l93 sig_type=std_logic lab=pgu}
C {lab_pin.sym} 1820 -400 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=MPU W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -400 0 0 {name=l96 sig_type=std_logic lab=pgu}
C {lab_pin.sym} 2120 -370 0 0 {name=l97 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2120 -400 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MR2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l99 sig_type=std_logic lab=pgu}
C {lab_pin.sym} 880 200 0 0 {name=l100 sig_type=std_logic lab=u}
C {lab_pin.sym} 920 230 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 230 0 0 {name=l104 sig_type=std_logic lab=u}
C {capa.sym} 1400 400 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 370 0 0 {name=l105 sig_type=std_logic lab=pgu}
C {lab_pin.sym} 1400 430 0 0 {name=l106 sig_type=std_logic lab=vss}
T {OVERSHOOT DETECTOR} -100 500 0 0 0.4 0.4 {}
T {W/L 5.25/1.75 lvt: half the x1 load current. Less current leaves od too slow with its wiring, more gate costs x1 its pole} -80 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MO1 W=5.25 L=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l107 sig_type=std_logic lab=od}
C {lab_pin.sym} -20 640 0 0 {name=l108 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 670 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l110 sig_type=std_logic lab=vss}
T {same as MO1, copy of the x2 load} 220 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 640 0 0 {name=MO2 W=5.25 L=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l111 sig_type=std_logic lab=oe}
C {lab_pin.sym} 280 640 0 0 {name=l112 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 670 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l114 sig_type=std_logic lab=vss}
T {W/L 4/4 lvt: mirror input, large for match} 520 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 640 0 0 {name=MOE W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 640 0 0 {name=l116 sig_type=std_logic lab=oe}
C {lab_pin.sym} 620 670 0 0 {name=l117 sig_type=std_logic lab=oe}
C {lab_pin.sym} 620 640 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {W/L 7/4 lvt: 1.75 x the x2 copy. od falls once the x1 copy wins, about 2 % of vout above regulation} 820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 640 0 0 {name=MOD W=7 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l120 sig_type=std_logic lab=oe}
C {lab_pin.sym} 920 670 0 0 {name=l121 sig_type=std_logic lab=od}
C {lab_pin.sym} 920 640 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {W/L 4/0.25: pulls vg up while od is low, off at regulation; 0.25 um for a lower threshold at a 1.2 V supply, still off at 125 C} 1120 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=MOF W=4 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l123 sig_type=std_logic lab=flim}
C {lab_pin.sym} 1180 640 0 0 {name=l124 sig_type=std_logic lab=od}
C {lab_pin.sym} 1220 670 0 0 {name=l125 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 640 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {W/L 10/1 lvt: limits the pull-up to about 8 uA while vdd is steady, so a return to light load does not drive vg past its level} 1420 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 640 0 0 {name=MOA W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 640 0 0 {name=l128 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1520 670 0 0 {name=l129 sig_type=std_logic lab=flim}
C {lab_pin.sym} 1520 640 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {W/L 1/4 lvt: arm lags a rising vdd by the charge of MCA, which opens MOA to tens of uA} 1720 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 640 0 0 {name=MDA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 640 0 0 {name=l132 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1820 670 0 0 {name=l133 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1820 640 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {W/L 0.42/8: copy of MD, 0.2 uA through MDA} 2020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MSA W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l135 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2080 640 0 0 {name=l136 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 670 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 640 0 0 {name=l138 sig_type=std_logic lab=vss}
T {W/L 300/4 lvt, 10 pF on arm: sets how much the pull-up opens per V/us of supply slope} 2320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 640 0 0 {name=MCA W=300 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 640 0 0 {name=l140 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2420 670 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 640 0 0 {name=l142 sig_type=std_logic lab=vss}
T {W/L 0.5/4 lvt: MDA at half size and half current, so hb1 sits at arm's steady level and follows vdd down within a fraction of a us} 2620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 640 0 0 {name=MH1 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 610 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 640 0 0 {name=l144 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 2720 670 0 0 {name=l145 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 2720 640 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {W/L 0.42/16: half of MSA, 0.1 uA for MH1} 2920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=MHS W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 610 0 0 {name=l147 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 2980 640 0 0 {name=l148 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3020 670 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 640 0 0 {name=l150 sig_type=std_logic lab=vss}
T {W/L 1/4 lvt: a quarter of MHR, so the hold acts only with arm some 50 mV above hb1 and not at rest} 3220 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 640 0 0 {name=MHP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 610 0 0 {name=l151 sig_type=std_logic lab=hc1}
C {lab_pin.sym} 3280 640 0 0 {name=l152 sig_type=std_logic lab=arm}
C {lab_pin.sym} 3320 670 0 0 {name=l153 sig_type=std_logic lab=hct}
C {lab_pin.sym} 3320 640 0 0 {name=l154 sig_type=std_logic lab=vss}
T {W/L 4/4 lvt: reference side of the hold comparator} 3520 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 640 0 0 {name=MHR W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 610 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 640 0 0 {name=l156 sig_type=std_logic lab=hb1}
C {lab_pin.sym} 3620 670 0 0 {name=l157 sig_type=std_logic lab=hct}
C {lab_pin.sym} 3620 640 0 0 {name=l158 sig_type=std_logic lab=vss}
T {W/L 0.42/8: 0.2 uA tail, a copy of MD} 3820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 640 0 0 {name=MHT W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 610 0 0 {name=l159 sig_type=std_logic lab=hct}
C {lab_pin.sym} 3880 640 0 0 {name=l160 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3920 670 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 640 0 0 {name=l162 sig_type=std_logic lab=vss}
T {W/L 1/2 lvt: load diode of MHP} 4120 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 640 0 0 {name=MHL W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 610 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 640 0 0 {name=l164 sig_type=std_logic lab=hc1}
C {lab_pin.sym} 4220 670 0 0 {name=l165 sig_type=std_logic lab=hc1}
C {lab_pin.sym} 4220 640 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {W/L 1/2 lvt: copies MHP's current onto gf} 4420 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 640 0 0 {name=MHM W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 610 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 640 0 0 {name=l168 sig_type=std_logic lab=hc1}
C {lab_pin.sym} 4520 670 0 0 {name=l169 sig_type=std_logic lab=gf}
C {lab_pin.sym} 4520 640 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {W/L 0.42/16: 0.1 uA, so gf rises only once MHP carries more than half the tail} 4720 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 640 0 0 {name=MHG W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 610 0 0 {name=l171 sig_type=std_logic lab=gf}
C {lab_pin.sym} 4780 640 0 0 {name=l172 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4820 670 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 640 0 0 {name=l174 sig_type=std_logic lab=vss}
T {W/L 2/1: tens of uA, takes arm down with a falling vdd in well under 1 us, so the pull-up opens again when vdd returns after a short dip} 5020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 640 0 0 {name=MHB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 610 0 0 {name=l175 sig_type=std_logic lab=arm}
C {lab_pin.sym} 5080 640 0 0 {name=l176 sig_type=std_logic lab=gf}
C {lab_pin.sym} 5120 670 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 640 0 0 {name=l178 sig_type=std_logic lab=vss}
