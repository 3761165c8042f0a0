v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vout dir=inout}
L 7 130 -40 150 -40 {}
T {vout} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vss dir=inout}
L 7 130 -20 150 -20 {}
T {vss} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
L 7 130 0 150 0 {}
T {vdd} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=fb_force dir=inout}
L 7 130 20 150 20 {}
T {fb_force} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=fb_sense dir=out}
L 4 130 40 150 40 {}
T {fb_sense} 125 36 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=dtrim4 dir=in}
L 4 -150 -40 -130 -40 {}
T {dtrim4} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=dtrim3 dir=in}
L 4 -150 -20 -130 -20 {}
T {dtrim3} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=dtrim2 dir=in}
L 4 -150 0 -130 0 {}
T {dtrim2} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=dtrim1 dir=in}
L 4 -150 20 -130 20 {}
T {dtrim1} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=dtrim0 dir=in}
L 4 -150 40 -130 40 {}
T {dtrim0} -125 36 0 0 0.2 0.2 {}
