v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased weak-inversion PTAT generator with cascoded mirrors} -500 -400 0 0 0.5 0.5 {}
T {PTAT CORE} -100 -300 0 0 0.4 0.4 {}
T {W/L 40/4: unit of the pair, weak inversion at 2 uA, 160 um2 for flicker noise} 40 -260 0 0 0.2 0.2 {}
T {8 units of MP1 (K = 8), interdigitated with MP1} 340 -260 0 0 0.2 0.2 {}
T {1/147: sets 2 uA from n VT ln 8} 620 -260 0 0 0.2 0.2 {}
T {W/L 20/1: cascode, holds MP2 Vsd at 0.2 to 0.4 V} 340 -60 0 0 0.2 0.2 {}
T {W/L 10/1: cascode, holds MN1 Vds at 0.2 to 0.5 V} 40 -60 0 0 0.2 0.2 {}
T {W/L 10/5: NMOS mirror, same size as MN2} 40 140 0 0 0.2 0.2 {}
T {W/L 10/5: diode, 0.55 to 0.7 V at 2 uA} 340 140 0 0 0.2 0.2 {}
T {CASCODE BIAS} 800 -300 0 0 0.4 0.4 {}
T {W/L 10/20: about 0.5 uA, long so that vcp follows vdd} 940 140 0 0 0.2 0.2 {}
T {W/L 1/10: sets vcp for 0.2 to 0.4 V across MP2 and MP4} 940 -260 0 0 0.2 0.2 {}
T {W/L 1/20: half of MPB, keeps vcn flat over the supply} 1240 -260 0 0 0.2 0.2 {}
T {W/L 0.5/20: sets vcn for 0.2 to 0.5 V across MN1 and MN3} 1240 140 0 0 0.2 0.2 {}
T {W/L 5/20: about 0.25 uA for the ictat cascode bias} 1540 390 0 0 0.2 0.2 {}
T {W/L 1/6: vcq sits higher than vcp, so MP3 keeps about 0.1 V} 1240 390 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 1400 -300 0 0 0.4 0.4 {}
T {W/L 20/4: 1 uA} 1540 -260 0 0 0.2 0.2 {}
T {W/L 40/1: cascode, leaves 0.15 V for ctat_gen at 1.5 V cold} 1540 -60 0 0 0.2 0.2 {}
T {W/L 80/4: 4 uA, 320 um2 for flicker noise} 1840 -260 0 0 0.2 0.2 {}
T {W/L 40/1: cascode, wide for 0.15 V of Vsd at 1.5 V} 1840 -60 0 0 0.2 0.2 {}
T {W/L 10/1: cascode, iamp follows vdd} 2140 -60 0 0 0.2 0.2 {}
T {W/L 10/5: 2 uA copy of MN2} 2140 140 0 0 0.2 0.2 {}
T {WIRE LOADS} -100 400 0 0 0.4 0.4 {}
T {wire load estimate} 20 470 0 0 0.2 0.2 {}
T {wire load estimate} 220 470 0 0 0.2 0.2 {}
T {wire load estimate} 420 470 0 0 0.2 0.2 {}
T {wire load estimate} 620 470 0 0 0.2 0.2 {}
T {wire load estimate} 820 470 0 0 0.2 0.2 {}
T {wire load estimate} 1020 470 0 0 0.2 0.2 {}
T {wire load estimate} 1220 470 0 0 0.2 0.2 {}
T {wire load estimate} 1420 470 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=start}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=iamp}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=ictat}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=idac}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1
W=40
L=4
nf=4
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
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP2
W=320
L=4
nf=32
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
C {lab_pin.sym} 320 -170 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -230 0 0 {name=l7 sig_type=std_logic lab=sr}
C {lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R3
W=1
L=147
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -170 0 0 {name=l10 sig_type=std_logic lab=sr}
C {lab_pin.sym} 580 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP2C
W=20
L=1
nf=2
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
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=start}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1C
W=10
L=1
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
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
W=10
L=5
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
C {lab_pin.sym} 20 170 0 0 {name=l20 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2
W=10
L=5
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
C {lab_pin.sym} 320 170 0 0 {name=l24 sig_type=std_logic lab=start}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=start}
C {lab_pin.sym} 320 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNB
W=10
L=20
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
C {lab_pin.sym} 920 170 0 0 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 880 200 0 0 {name=l29 sig_type=std_logic lab=start}
C {lab_pin.sym} 920 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MPB
W=1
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
C {lab_pin.sym} 920 -170 0 0 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 880 -200 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 -230 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPN
W=1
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
C {lab_pin.sym} 1220 -170 0 0 {name=l36 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 -200 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -230 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNN
W=0.5
L=20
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
C {lab_pin.sym} 1220 170 0 0 {name=l40 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MNQ
W=5
L=20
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
C {lab_pin.sym} 1520 420 0 0 {name=l44 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 1480 450 0 0 {name=l45 sig_type=std_logic lab=start}
C {lab_pin.sym} 1520 480 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 450 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=MPQ
W=1
L=6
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
C {lab_pin.sym} 1220 480 0 0 {name=l48 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 1180 450 0 0 {name=l49 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 1220 420 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MP3
W=20
L=4
nf=2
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
C {lab_pin.sym} 1520 -170 0 0 {name=l52 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 1480 -200 0 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -230 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP3C
W=40
L=1
nf=2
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
C {lab_pin.sym} 1520 30 0 0 {name=l56 sig_type=std_logic lab=ictat}
C {lab_pin.sym} 1480 0 0 0 {name=l57 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 1520 -30 0 0 {name=l58 sig_type=std_logic lab=d3p}
C {lab_pin.sym} 1520 0 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MP4
W=80
L=4
nf=8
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
C {lab_pin.sym} 1820 -170 0 0 {name=l60 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1780 -200 0 0 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -230 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -200 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP4C
W=40
L=1
nf=4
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
C {lab_pin.sym} 1820 30 0 0 {name=l64 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1780 0 0 0 {name=l65 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 -30 0 0 {name=l66 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1820 0 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3C
W=10
L=1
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
C {lab_pin.sym} 2120 -30 0 0 {name=l68 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 2080 0 0 0 {name=l69 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 30 0 0 {name=l70 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 0 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MN3
W=10
L=5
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
C {lab_pin.sym} 2120 170 0 0 {name=l72 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2080 200 0 0 {name=l73 sig_type=std_logic lab=start}
C {lab_pin.sym} 2120 230 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 0 520 0 0 {name=Cwpg
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 490 0 0 {name=l76 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 550 0 0 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 200 520 0 0 {name=Cwstart
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 490 0 0 {name=l78 sig_type=std_logic lab=start}
C {lab_pin.sym} 200 550 0 0 {name=l79 sig_type=std_logic lab=vss}
C {capa.sym} 400 520 0 0 {name=Cwvcp
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 490 0 0 {name=l80 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 550 0 0 {name=l81 sig_type=std_logic lab=vss}
C {capa.sym} 600 520 0 0 {name=Cwvcn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 490 0 0 {name=l82 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 600 550 0 0 {name=l83 sig_type=std_logic lab=vss}
C {capa.sym} 800 520 0 0 {name=Cwvcq
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 490 0 0 {name=l84 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 800 550 0 0 {name=l85 sig_type=std_logic lab=vss}
C {capa.sym} 1000 520 0 0 {name=Cwsr
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 490 0 0 {name=l86 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1000 550 0 0 {name=l87 sig_type=std_logic lab=vss}
C {capa.sym} 1200 520 0 0 {name=Cwd2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 490 0 0 {name=l88 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1200 550 0 0 {name=l89 sig_type=std_logic lab=vss}
C {capa.sym} 1400 520 0 0 {name=Cwd1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 490 0 0 {name=l90 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1400 550 0 0 {name=l91 sig_type=std_logic lab=vss}
