v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT current DAC: Isink(c) = Isink(16) * (61 + c) / 77} -500 -300 0 0 0.5 0.5 {}
T {MIRROR} -100 -120 0 0 0.4 0.4 {}
T {27 x 0.79/16: ratio 5.7 at code 16 (26 uA from a 4.5 uA idac), L 16 for flicker noise, Vov 235 mV at fast_hot with a 4.5 uA feed} 40 -60 0 0 0.2 0.2 {}
T {always on, 1 um per LSB unit so every source sees the same drop} 40 240 0 0 0.2 0.2 {}
T {fixed leg, 61 LSB units: code 0 at -20.8 %} 340 -60 0 0 0.2 0.2 {}
T {always on, 1 um per LSB unit} 340 240 0 0 0.2 0.2 {}
T {BINARY LEGS} 600 -120 0 0 0.4 0.4 {}
T {LSB, 2 fingers} 640 -60 0 0 0.2 0.2 {}
T {2 LSB} 940 -60 0 0 0.2 0.2 {}
T {4 LSB} 1240 -60 0 0 0.2 0.2 {}
T {8 LSB} 1540 -60 0 0 0.2 0.2 {}
T {16 LSB} 1840 -60 0 0 0.2 0.2 {}
T {SOURCE SWITCHES} 600 120 0 0 0.4 0.4 {}
T {L 0.5 keeps the off leakage far below an LSB at fast_hot} 640 240 0 0 0.2 0.2 {}
T {1 um per LSB unit} 940 240 0 0 0.2 0.2 {}
T {1 um per LSB unit} 1240 240 0 0 0.2 0.2 {}
T {1 um per LSB unit} 1540 240 0 0 0.2 0.2 {}
T {1 um per LSB unit} 1840 240 0 0 0.2 0.2 {}
T {TRIM BUFFERS} 600 370 0 0 0.4 0.4 {}
T {static buffer, LVT for 1.5 V cold} 640 410 0 0 0.2 0.2 {}
T {minimum size} 640 540 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 640 710 0 0 0.2 0.2 {}
T {minimum size} 640 840 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 940 410 0 0 0.2 0.2 {}
T {minimum size} 940 540 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 940 710 0 0 0.2 0.2 {}
T {minimum size} 940 840 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 1240 410 0 0 0.2 0.2 {}
T {minimum size} 1240 540 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 1240 710 0 0 0.2 0.2 {}
T {minimum size} 1240 840 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 1540 410 0 0 0.2 0.2 {}
T {minimum size} 1540 540 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 1540 710 0 0 0.2 0.2 {}
T {minimum size} 1540 840 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 1840 410 0 0 0.2 0.2 {}
T {minimum size} 1840 540 0 0 0.2 0.2 {}
T {static buffer, LVT for 1.5 V cold} 1840 710 0 0 0.2 0.2 {}
T {minimum size} 1840 840 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 -120 0 0 0.4 0.4 {}
T {wire load estimate} -180 -10 0 0 0.2 0.2 {}
T {wire load estimate} 120 -210 0 0 0.2 0.2 {}
T {wire load estimate} 770 290 0 0 0.2 0.2 {}
T {wire load estimate} 770 950 0 0 0.2 0.2 {}
T {wire load estimate} 1070 290 0 0 0.2 0.2 {}
T {wire load estimate} 1070 950 0 0 0.2 0.2 {}
T {wire load estimate} 1370 290 0 0 0.2 0.2 {}
T {wire load estimate} 1370 950 0 0 0.2 0.2 {}
T {wire load estimate} 1670 290 0 0 0.2 0.2 {}
T {wire load estimate} 1670 950 0 0 0.2 0.2 {}
T {wire load estimate} 1970 290 0 0 0.2 0.2 {}
T {wire load estimate} 1970 950 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -120 0 0 {name=p3 lab=iin}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=isink}
C {ipin.sym} -500 -40 0 0 {name=p5 lab=ptrim4}
C {ipin.sym} -500 0 0 0 {name=p6 lab=ptrim3}
C {ipin.sym} -500 40 0 0 {name=p7 lab=ptrim2}
C {ipin.sym} -500 80 0 0 {name=p8 lab=ptrim1}
C {ipin.sym} -500 120 0 0 {name=p9 lab=ptrim0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD
W=21.3
L=16
nf=27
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iin}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=src_diode}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSD
W=13.5
L=0.5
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
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=src_diode}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MF
W=97.6
L=16
nf=122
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
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=isink}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=iin}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=src_fixed}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MSF
W=61
L=0.5
nf=8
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
C {lab_pin.sym} 320 170 0 0 {name=l13 sig_type=std_logic lab=src_fixed}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB0
W=1.6
L=16
nf=2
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
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=isink}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=iin}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=src0}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB1
W=3.2
L=16
nf=4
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
C {lab_pin.sym} 920 -30 0 0 {name=l21 sig_type=std_logic lab=isink}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=iin}
C {lab_pin.sym} 920 30 0 0 {name=l23 sig_type=std_logic lab=src1}
C {lab_pin.sym} 920 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB2
W=6.4
L=16
nf=8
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
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=isink}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MB3
W=12.8
L=16
nf=16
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
C {lab_pin.sym} 1520 -30 0 0 {name=l29 sig_type=std_logic lab=isink}
C {lab_pin.sym} 1480 0 0 0 {name=l30 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1520 30 0 0 {name=l31 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1520 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MB4
W=25.6
L=16
nf=32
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
C {lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=isink}
C {lab_pin.sym} 1780 0 0 0 {name=l34 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSB0
W=1
L=0.5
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
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=src0}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=on0}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSB1
W=2
L=0.5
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
C {lab_pin.sym} 920 170 0 0 {name=l41 sig_type=std_logic lab=src1}
C {lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=on1}
C {lab_pin.sym} 920 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MSB2
W=4
L=0.5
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
C {lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MSB3
W=8
L=0.5
nf=2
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
C {lab_pin.sym} 1520 170 0 0 {name=l49 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1480 200 0 0 {name=l50 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1520 230 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSB4
W=16
L=0.5
nf=2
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
C {lab_pin.sym} 1820 170 0 0 {name=l53 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1820 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=MPA0
W=1
L=0.35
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
C {lab_pin.sym} 620 420 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 450 0 0 {name=l58 sig_type=std_logic lab=ptrim0}
C {lab_pin.sym} 620 480 0 0 {name=l59 sig_type=std_logic lab=ptrim0_n}
C {lab_pin.sym} 620 450 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNA0
W=0.42
L=0.15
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
C {lab_pin.sym} 620 520 0 0 {name=l61 sig_type=std_logic lab=ptrim0_n}
C {lab_pin.sym} 580 550 0 0 {name=l62 sig_type=std_logic lab=ptrim0}
C {lab_pin.sym} 620 580 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 550 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MPB0
W=1
L=0.35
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
C {lab_pin.sym} 620 720 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l66 sig_type=std_logic lab=ptrim0_n}
C {lab_pin.sym} 620 780 0 0 {name=l67 sig_type=std_logic lab=on0}
C {lab_pin.sym} 620 750 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MNB0
W=0.42
L=0.15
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
C {lab_pin.sym} 620 820 0 0 {name=l69 sig_type=std_logic lab=on0}
C {lab_pin.sym} 580 850 0 0 {name=l70 sig_type=std_logic lab=ptrim0_n}
C {lab_pin.sym} 620 880 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 850 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 450 0 0 {name=MPA1
W=1
L=0.35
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
C {lab_pin.sym} 920 420 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 450 0 0 {name=l74 sig_type=std_logic lab=ptrim1}
C {lab_pin.sym} 920 480 0 0 {name=l75 sig_type=std_logic lab=ptrim1_n}
C {lab_pin.sym} 920 450 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MNA1
W=0.42
L=0.15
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
C {lab_pin.sym} 920 520 0 0 {name=l77 sig_type=std_logic lab=ptrim1_n}
C {lab_pin.sym} 880 550 0 0 {name=l78 sig_type=std_logic lab=ptrim1}
C {lab_pin.sym} 920 580 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 550 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=MPB1
W=1
L=0.35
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
C {lab_pin.sym} 920 720 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 750 0 0 {name=l82 sig_type=std_logic lab=ptrim1_n}
C {lab_pin.sym} 920 780 0 0 {name=l83 sig_type=std_logic lab=on1}
C {lab_pin.sym} 920 750 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MNB1
W=0.42
L=0.15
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
C {lab_pin.sym} 920 820 0 0 {name=l85 sig_type=std_logic lab=on1}
C {lab_pin.sym} 880 850 0 0 {name=l86 sig_type=std_logic lab=ptrim1_n}
C {lab_pin.sym} 920 880 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 850 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=MPA2
W=1
L=0.35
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
C {lab_pin.sym} 1220 420 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 450 0 0 {name=l90 sig_type=std_logic lab=ptrim2}
C {lab_pin.sym} 1220 480 0 0 {name=l91 sig_type=std_logic lab=ptrim2_n}
C {lab_pin.sym} 1220 450 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MNA2
W=0.42
L=0.15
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
C {lab_pin.sym} 1220 520 0 0 {name=l93 sig_type=std_logic lab=ptrim2_n}
C {lab_pin.sym} 1180 550 0 0 {name=l94 sig_type=std_logic lab=ptrim2}
C {lab_pin.sym} 1220 580 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 550 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MPB2
W=1
L=0.35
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
C {lab_pin.sym} 1220 720 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l98 sig_type=std_logic lab=ptrim2_n}
C {lab_pin.sym} 1220 780 0 0 {name=l99 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 750 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MNB2
W=0.42
L=0.15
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
C {lab_pin.sym} 1220 820 0 0 {name=l101 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1180 850 0 0 {name=l102 sig_type=std_logic lab=ptrim2_n}
C {lab_pin.sym} 1220 880 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 850 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 450 0 0 {name=MPA3
W=1
L=0.35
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
C {lab_pin.sym} 1520 420 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 450 0 0 {name=l106 sig_type=std_logic lab=ptrim3}
C {lab_pin.sym} 1520 480 0 0 {name=l107 sig_type=std_logic lab=ptrim3_n}
C {lab_pin.sym} 1520 450 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MNA3
W=0.42
L=0.15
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
C {lab_pin.sym} 1520 520 0 0 {name=l109 sig_type=std_logic lab=ptrim3_n}
C {lab_pin.sym} 1480 550 0 0 {name=l110 sig_type=std_logic lab=ptrim3}
C {lab_pin.sym} 1520 580 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 550 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=MPB3
W=1
L=0.35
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
C {lab_pin.sym} 1520 720 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 750 0 0 {name=l114 sig_type=std_logic lab=ptrim3_n}
C {lab_pin.sym} 1520 780 0 0 {name=l115 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1520 750 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 850 0 0 {name=MNB3
W=0.42
L=0.15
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
C {lab_pin.sym} 1520 820 0 0 {name=l117 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1480 850 0 0 {name=l118 sig_type=std_logic lab=ptrim3_n}
C {lab_pin.sym} 1520 880 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 850 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 450 0 0 {name=MPA4
W=1
L=0.35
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
C {lab_pin.sym} 1820 420 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 450 0 0 {name=l122 sig_type=std_logic lab=ptrim4}
C {lab_pin.sym} 1820 480 0 0 {name=l123 sig_type=std_logic lab=ptrim4_n}
C {lab_pin.sym} 1820 450 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MNA4
W=0.42
L=0.15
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
C {lab_pin.sym} 1820 520 0 0 {name=l125 sig_type=std_logic lab=ptrim4_n}
C {lab_pin.sym} 1780 550 0 0 {name=l126 sig_type=std_logic lab=ptrim4}
C {lab_pin.sym} 1820 580 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 550 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 750 0 0 {name=MPB4
W=1
L=0.35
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
C {lab_pin.sym} 1820 720 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 750 0 0 {name=l130 sig_type=std_logic lab=ptrim4_n}
C {lab_pin.sym} 1820 780 0 0 {name=l131 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1820 750 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 850 0 0 {name=MNB4
W=0.42
L=0.15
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
C {lab_pin.sym} 1820 820 0 0 {name=l133 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1780 850 0 0 {name=l134 sig_type=std_logic lab=ptrim4_n}
C {lab_pin.sym} 1820 880 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 850 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} -200 0 0 0 {name=Cw_bias
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -200 -30 0 0 {name=l200 sig_type=std_logic lab=iin}
C {lab_pin.sym} -200 30 0 0 {name=l201 sig_type=std_logic lab=vss}
C {capa.sym} 100 -200 0 0 {name=Cw_out
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 100 -230 0 0 {name=l202 sig_type=std_logic lab=isink}
C {lab_pin.sym} 100 -170 0 0 {name=l203 sig_type=std_logic lab=vss}
C {capa.sym} 750 300 0 0 {name=Cw_src0
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 750 270 0 0 {name=l204 sig_type=std_logic lab=src0}
C {lab_pin.sym} 750 330 0 0 {name=l205 sig_type=std_logic lab=vss}
C {capa.sym} 750 960 0 0 {name=Cw_on0
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 750 930 0 0 {name=l206 sig_type=std_logic lab=on0}
C {lab_pin.sym} 750 990 0 0 {name=l207 sig_type=std_logic lab=vss}
C {capa.sym} 1050 300 0 0 {name=Cw_src1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1050 270 0 0 {name=l208 sig_type=std_logic lab=src1}
C {lab_pin.sym} 1050 330 0 0 {name=l209 sig_type=std_logic lab=vss}
C {capa.sym} 1050 960 0 0 {name=Cw_on1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1050 930 0 0 {name=l210 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1050 990 0 0 {name=l211 sig_type=std_logic lab=vss}
C {capa.sym} 1350 300 0 0 {name=Cw_src2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1350 270 0 0 {name=l212 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1350 330 0 0 {name=l213 sig_type=std_logic lab=vss}
C {capa.sym} 1350 960 0 0 {name=Cw_on2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1350 930 0 0 {name=l214 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1350 990 0 0 {name=l215 sig_type=std_logic lab=vss}
C {capa.sym} 1650 300 0 0 {name=Cw_src3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1650 270 0 0 {name=l216 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1650 330 0 0 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 1650 960 0 0 {name=Cw_on3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1650 930 0 0 {name=l218 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1650 990 0 0 {name=l219 sig_type=std_logic lab=vss}
C {capa.sym} 1950 300 0 0 {name=Cw_src4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1950 270 0 0 {name=l220 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1950 330 0 0 {name=l221 sig_type=std_logic lab=vss}
C {capa.sym} 1950 960 0 0 {name=Cw_on4
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1950 930 0 0 {name=l222 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1950 990 0 0 {name=l223 sig_type=std_logic lab=vss}
T {W/L 600/4 lvt, 20 pF on the mirror gates: the legs leave triode when a dip under load ends, and their gate charge would lift Isink by a third. lvt so it stays inverted at ss and -40 C} 2220 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -60 0 0 {name=MCD W=600 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -90 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -60 0 0 {name=l225 sig_type=std_logic lab=iin}
C {lab_pin.sym} 2320 -30 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -60 0 0 {name=l227 sig_type=std_logic lab=vss}
