v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up for ptat_gen with a current-sensing release} -500 -400 0 0 0.5 0.5 {}
T {SENSE} -100 -300 0 0 0.4 0.4 {}
T {W/L 2.5/10 with RSS: a quarter of MN2, releases once the core carries a good part of its current} 40 140 0 0 0.2 0.2 {}
T {5x5 um: lifts x with a fast supply ramp} 320 140 0 0 0.2 0.2 {}
T {16 in series, W/L 0.6/20 each: 50 to 130 nA, the residual branch current} 640 -260 0 0 0.2 0.2 {}
T {pull-up stack} 890 -260 0 0 0.2 0.2 {}
T {pull-up stack} 1140 -260 0 0 0.2 0.2 {}
T {pull-up stack} 1390 -260 0 0 0.2 0.2 {}
T {pull-up stack} 1640 -260 0 0 0.2 0.2 {}
T {pull-up stack} 1890 -260 0 0 0.2 0.2 {}
T {pull-up stack} 2140 -260 0 0 0.2 0.2 {}
T {pull-up stack} 2390 -260 0 0 0.2 0.2 {}
T {pull-up stack} 640 -10 0 0 0.2 0.2 {}
T {pull-up stack} 890 -10 0 0 0.2 0.2 {}
T {pull-up stack} 1140 -10 0 0 0.2 0.2 {}
T {pull-up stack} 1390 -10 0 0 0.2 0.2 {}
T {pull-up stack} 1640 -10 0 0 0.2 0.2 {}
T {pull-up stack} 1890 -10 0 0 0.2 0.2 {}
T {pull-up stack} 2140 -10 0 0 0.2 0.2 {}
T {pull-up stack} 2390 -10 0 0 0.2 0.2 {}
T {INVERTER AND INJECTOR} -100 500 0 0 0.4 0.4 {}
T {W/L 1/1: LVT for 1.5 V cold} 40 540 0 0 0.2 0.2 {}
T {W/L 1/1} 40 740 0 0 0.2 0.2 {}
T {2 in series, W/L 0.6/10 each: about 16 times the pull-up current, to charge the 6 pF on start} 340 540 0 0 0.2 0.2 {}
T {injector stack} 590 540 0 0 0.2 0.2 {}
T {HYSTERESIS} -100 900 0 0 0.4 0.4 {}
T {Doubles the pull-up while injecting. The injection alone then cannot trip MS1.} -100 950 0 0 0.2 0.2 {}
T {8 in series, W/L 0.6/20 each: twice the pull-up, off once running} 340 990 0 0 0.2 0.2 {}
T {hysteresis stack} 590 990 0 0 0.2 0.2 {}
T {hysteresis stack} 840 990 0 0 0.2 0.2 {}
T {hysteresis stack} 1090 990 0 0 0.2 0.2 {}
T {hysteresis stack} 1340 990 0 0 0.2 0.2 {}
T {hysteresis stack} 1590 990 0 0 0.2 0.2 {}
T {hysteresis stack} 1840 990 0 0 0.2 0.2 {}
T {hysteresis stack} 2090 990 0 0 0.2 0.2 {}
T {WIRE LOADS} -100 1250 0 0 0.4 0.4 {}
T {wire load estimate} 20 1320 0 0 0.2 0.2 {}
T {wire load estimate} 220 1320 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1
W=2.5
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=ssense}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 230 0 0 {name=l6 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MU0
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -170 0 0 {name=l7 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 580 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -200 0 0 {name=MU1
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 870 -170 0 0 {name=l11 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 830 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -230 0 0 {name=l13 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 870 -200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=MU2
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -170 0 0 {name=l15 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 1080 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -230 0 0 {name=l17 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1120 -200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -200 0 0 {name=MU3
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1370 -170 0 0 {name=l19 sig_type=std_logic lab=pu4}
C {lab_pin.sym} 1330 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 -230 0 0 {name=l21 sig_type=std_logic lab=pu3}
C {lab_pin.sym} 1370 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MU4
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -170 0 0 {name=l23 sig_type=std_logic lab=pu5}
C {lab_pin.sym} 1580 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -230 0 0 {name=l25 sig_type=std_logic lab=pu4}
C {lab_pin.sym} 1620 -200 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -200 0 0 {name=MU5
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 -170 0 0 {name=l27 sig_type=std_logic lab=pu6}
C {lab_pin.sym} 1830 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -230 0 0 {name=l29 sig_type=std_logic lab=pu5}
C {lab_pin.sym} 1870 -200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=MU6
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -170 0 0 {name=l31 sig_type=std_logic lab=pu7}
C {lab_pin.sym} 2080 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -230 0 0 {name=l33 sig_type=std_logic lab=pu6}
C {lab_pin.sym} 2120 -200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -200 0 0 {name=MU7
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2370 -170 0 0 {name=l35 sig_type=std_logic lab=pu8}
C {lab_pin.sym} 2330 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 -230 0 0 {name=l37 sig_type=std_logic lab=pu7}
C {lab_pin.sym} 2370 -200 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=MU8
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 80 0 0 {name=l39 sig_type=std_logic lab=pu9}
C {lab_pin.sym} 580 50 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 20 0 0 {name=l41 sig_type=std_logic lab=pu8}
C {lab_pin.sym} 620 50 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 50 0 0 {name=MU9
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 870 80 0 0 {name=l43 sig_type=std_logic lab=pu10}
C {lab_pin.sym} 830 50 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 20 0 0 {name=l45 sig_type=std_logic lab=pu9}
C {lab_pin.sym} 870 50 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 50 0 0 {name=MU10
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 80 0 0 {name=l47 sig_type=std_logic lab=pu11}
C {lab_pin.sym} 1080 50 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 20 0 0 {name=l49 sig_type=std_logic lab=pu10}
C {lab_pin.sym} 1120 50 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 50 0 0 {name=MU11
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1370 80 0 0 {name=l51 sig_type=std_logic lab=pu12}
C {lab_pin.sym} 1330 50 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 20 0 0 {name=l53 sig_type=std_logic lab=pu11}
C {lab_pin.sym} 1370 50 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 50 0 0 {name=MU12
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 80 0 0 {name=l55 sig_type=std_logic lab=pu13}
C {lab_pin.sym} 1580 50 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 20 0 0 {name=l57 sig_type=std_logic lab=pu12}
C {lab_pin.sym} 1620 50 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 50 0 0 {name=MU13
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1870 80 0 0 {name=l59 sig_type=std_logic lab=pu14}
C {lab_pin.sym} 1830 50 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 20 0 0 {name=l61 sig_type=std_logic lab=pu13}
C {lab_pin.sym} 1870 50 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 50 0 0 {name=MU14
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 80 0 0 {name=l63 sig_type=std_logic lab=pu15}
C {lab_pin.sym} 2080 50 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 20 0 0 {name=l65 sig_type=std_logic lab=pu14}
C {lab_pin.sym} 2120 50 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 50 0 0 {name=MU15
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2370 80 0 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 2330 50 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 20 0 0 {name=l69 sig_type=std_logic lab=pu15}
C {lab_pin.sym} 2370 50 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MIP
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l71 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MIN
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 800 0 0 {name=l76 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 830 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MJ0
W=0.6
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 0 {name=l79 sig_type=std_logic lab=inj1}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 570 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 600 0 0 {name=MJ1
W=0.6
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 570 630 0 0 {name=l83 sig_type=std_logic lab=start}
C {lab_pin.sym} 530 600 0 0 {name=l84 sig_type=std_logic lab=y}
C {lab_pin.sym} 570 570 0 0 {name=l85 sig_type=std_logic lab=inj1}
C {lab_pin.sym} 570 600 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1050 0 0 {name=MH0
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 1080 0 0 {name=l87 sig_type=std_logic lab=hy1}
C {lab_pin.sym} 280 1050 0 0 {name=l88 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 1020 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1050 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1050 0 0 {name=MH1
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 570 1080 0 0 {name=l91 sig_type=std_logic lab=hy2}
C {lab_pin.sym} 530 1050 0 0 {name=l92 sig_type=std_logic lab=y}
C {lab_pin.sym} 570 1020 0 0 {name=l93 sig_type=std_logic lab=hy1}
C {lab_pin.sym} 570 1050 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1050 0 0 {name=MH2
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1080 0 0 {name=l95 sig_type=std_logic lab=hy3}
C {lab_pin.sym} 780 1050 0 0 {name=l96 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 1020 0 0 {name=l97 sig_type=std_logic lab=hy2}
C {lab_pin.sym} 820 1050 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 1050 0 0 {name=MH3
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1070 1080 0 0 {name=l99 sig_type=std_logic lab=hy4}
C {lab_pin.sym} 1030 1050 0 0 {name=l100 sig_type=std_logic lab=y}
C {lab_pin.sym} 1070 1020 0 0 {name=l101 sig_type=std_logic lab=hy3}
C {lab_pin.sym} 1070 1050 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1050 0 0 {name=MH4
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 1080 0 0 {name=l103 sig_type=std_logic lab=hy5}
C {lab_pin.sym} 1280 1050 0 0 {name=l104 sig_type=std_logic lab=y}
C {lab_pin.sym} 1320 1020 0 0 {name=l105 sig_type=std_logic lab=hy4}
C {lab_pin.sym} 1320 1050 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 1050 0 0 {name=MH5
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1570 1080 0 0 {name=l107 sig_type=std_logic lab=hy6}
C {lab_pin.sym} 1530 1050 0 0 {name=l108 sig_type=std_logic lab=y}
C {lab_pin.sym} 1570 1020 0 0 {name=l109 sig_type=std_logic lab=hy5}
C {lab_pin.sym} 1570 1050 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1050 0 0 {name=MH6
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 1080 0 0 {name=l111 sig_type=std_logic lab=hy7}
C {lab_pin.sym} 1780 1050 0 0 {name=l112 sig_type=std_logic lab=y}
C {lab_pin.sym} 1820 1020 0 0 {name=l113 sig_type=std_logic lab=hy6}
C {lab_pin.sym} 1820 1050 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 1050 0 0 {name=MH7
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2070 1080 0 0 {name=l115 sig_type=std_logic lab=x}
C {lab_pin.sym} 2030 1050 0 0 {name=l116 sig_type=std_logic lab=y}
C {lab_pin.sym} 2070 1020 0 0 {name=l117 sig_type=std_logic lab=hy7}
C {lab_pin.sym} 2070 1050 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {capa.sym} 0 1370 0 0 {name=Cwx
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1340 0 0 {name=l119 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1400 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 200 1370 0 0 {name=Cwy
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 1340 0 0 {name=l121 sig_type=std_logic lab=y}
C {lab_pin.sym} 200 1400 0 0 {name=l122 sig_type=std_logic lab=vss}
T {W/L 0.35/300: degenerates MS1 like RS2 degenerates MN2. Without it MS1 releases at a few tens of nA and the core then creeps up for 20 us.} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=RSS
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l201 sig_type=std_logic lab=ssense}
C {lab_pin.sym} 0 390 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l203 sig_type=std_logic lab=vss}
