v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -32 0 0 0.2 0.2 {}
P 4 5 130 -20 -130 -20 -130 60 130 60 130 -20 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vdd dir=inout}
L 7 130 -10 150 -10 {}
T {vdd} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vg dir=in}
L 4 -150 -10 -130 -10 {}
T {vg} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vout dir=inout}
L 7 130 10 150 10 {}
T {vout} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=irep dir=inout}
L 7 130 30 150 30 {}
T {irep} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=isw dir=inout}
L 7 130 50 150 50 {}
T {isw} 125 46 0 1 0.2 0.2 {}
