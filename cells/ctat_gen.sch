v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-driven four-NMOS CTAT generator} -500 -400 0 0 0.5 0.5 {}
T {DIODE STACK} -100 -300 0 0 0.4 0.4 {}
T {W/L 4/8: strong inversion at 1 uA, 32 um2 for flicker noise} 40 -160 0 0 0.2 0.2 {}
T {W/L 4/8: same as MC2} 40 90 0 0 0.2 0.2 {}
T {FOLLOWER} 300 -300 0 0 0.4 0.4 {}
T {W/L 40/1: cascode, holds the MC3 drain away from vdd for line rejection} 740 -310 0 0 0.2 0.2 {}
T {MC3 is two W/L 2.9/20 in series: its overdrive cancels the stack overdrives} 440 -310 0 0 0.2 0.2 {}
T {second half of MC3, 116 um2 in all for flicker noise} 440 -160 0 0 0.2 0.2 {}
T {W/L 5.4/16: sink, copies MC1 at half its current, long for flicker noise} 440 90 0 0 0.2 0.2 {}
T {HOLD} 700 -50 0 0 0.4 0.4 {}
T {22 x 22 um, about 1 pF: holds vctat while MC4 is still off during start-up, so that the amplifier's tail cannot pull it up through the input pair} 740 90 0 0 0.2 0.2 {}
T {WIRE LOADS} -100 400 0 0 0.4 0.4 {}
T {wire load estimate} 20 470 0 0 0.2 0.2 {}
T {wire load estimate} 220 470 0 0 0.2 0.2 {}
T {wire load estimate} 420 470 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=ibias}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=vctat}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MC2
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MC1
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=MC5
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -280 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 -220 0 0 {name=l11 sig_type=std_logic lab=casc}
C {lab_pin.sym} 720 -250 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MC3A
W=2.9
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -280 0 0 {name=l13 sig_type=std_logic lab=casc}
C {lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -220 0 0 {name=l15 sig_type=std_logic lab=mc3}
C {lab_pin.sym} 420 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MC3B
W=2.9
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=mc3}
C {lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=vctat}
C {lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=MC4
W=5.4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 0 {name=l21 sig_type=std_logic lab=vctat}
C {lab_pin.sym} 380 150 0 0 {name=l22 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 0 520 0 0 {name=Cwmid
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 490 0 0 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 550 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 200 520 0 0 {name=Cwibias
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 490 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 550 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 400 520 0 0 {name=Cwcasc
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 490 0 0 {name=l29 sig_type=std_logic lab=casc}
C {lab_pin.sym} 400 550 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=CH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l31 sig_type=std_logic lab=vctat}
C {lab_pin.sym} 700 180 0 0 {name=l32 sig_type=std_logic lab=vss}
