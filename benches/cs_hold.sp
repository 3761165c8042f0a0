nukta_rail cs_hold: return to ireturn after iload was held for 30 us, for long, from power-up or through a supply dip
.include netlist/ref_core.spice
.include netlist/nukta_rail.spice
.include benches/lib/trim_pins.spice

.param iload=5m
.param ireturn=0.1m
.param tedge=1u
.param history=0
.param lcen=0

* HISTORY OF THE HEAVY PHASE
* history 0: the rail starts at no load and holds iload from 60 us.
* history 1: supply up and load at iload from the operating point, so CC2's
* switched plate starts from its DC value, as after a hold of many seconds.
* history 2: the rail powers up into a resistor that draws iload at 1.2 V. A
* current source would pull vout below ground while the supply ramps.
* history 3: the rail powers up at no load and holds iload from 21 us. The supply
* dips to depth at 35 us (1 us fall, 20 us held, 1 us recovery) and is back from 57 us.
.param depth=1.2
.param heavy={iload}
.param vstart={history == 1 ? vdd : 0}
.param ifirst={history == 1 ? heavy : 0}
.param ilight={history == 0 ? 0.1m : history == 3 ? heavy : ifirst}
.param iheavy={history == 2 ? 0 : heavy}
.param gload={history == 2 ? heavy/1.2 : 0}
.param vdip={history == 3 ? depth : vdd}

* SUPPLY AND PINS
vsrc vsrc 0 pwl(0 {vstart} 1u {vdd} 35u {vdd} 36u {vdip} 56u {vdip} 57u {vdd})
rsup vsrc vdd 1
xtrim vsrc 0 lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 trim_pins dcode=16 pcode=16 lcen={lcen}
xdut vdd 0 vout lc d4 d3 d2 d1 d0 p4 p3 p2 p1 p0 nukta_rail

* LOAD: heavy until 90 us, ireturn from 90 us + tedge
iload vout 0 pwl(0 {ifirst} 20u {ifirst} 21u {ilight} 60u {ilight} {60u + tedge} {iheavy} 90u {iheavy} {90u + tedge} {ireturn})
vkeep keep 0 pwl(0 1 90u 1 {90u + tedge} 0)
bres vout 0 i={gload}*v(vout)*v(keep)

.control
set num_threads=1
save v(vout) v(xdut.xloop.xcomp.cs) v(xdut.xloop.vg)
tran 10n 160u
wrdata cs_hold.txt v(vout) v(xdut.xloop.xcomp.cs) v(xdut.xloop.vg)
meas tran vheavy avg v(vout) from=80u to=90u
meas tran csheavy avg v(xdut.xloop.xcomp.cs) from=85u to=90u
meas tran vlow min v(vout) from=90u to=160u
meas tran vhigh max v(vout) from=90u to=160u
meas tran vafter avg v(vout) from=150u to=160u
let undershoot = (vafter - vlow) * 1000
let overshoot = (vhigh - vafter) * 1000
echo "vout_heavy_v = $&vheavy"
echo "vout_after_v = $&vafter"
echo "cs_heavy_v = $&csheavy"
* Both peaks are taken from the settled 0.1 mA level, and the heavy phase must
* regulate too, so a rail that did not start gives no figure.
if abs(vheavy - 1.2) < 0.12 & abs(vafter - 1.2) < 0.12
  echo "return_undershoot_mv = $&undershoot"
  echo "return_overshoot_mv = $&overshoot"
else
  echo "output not regulating"
end
.endc
.end
