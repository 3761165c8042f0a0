* Static trim and mode pins: each bit follows the supply source and reaches the pin
* through 1 kOhm, as a CMOS driver in the always-on domain would.
.subckt trim_pins vsup vss lc dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 params: dcode=16 pcode=16 lcen=0
el nl vss vsup vss {lcen}
rl nl lc 1k
ed4 nd4 vss vsup vss {floor(dcode/16) - 2*floor(dcode/32)}
ed3 nd3 vss vsup vss {floor(dcode/8) - 2*floor(dcode/16)}
ed2 nd2 vss vsup vss {floor(dcode/4) - 2*floor(dcode/8)}
ed1 nd1 vss vsup vss {floor(dcode/2) - 2*floor(dcode/4)}
ed0 nd0 vss vsup vss {dcode - 2*floor(dcode/2)}
rd4 nd4 dtrim4 1k
rd3 nd3 dtrim3 1k
rd2 nd2 dtrim2 1k
rd1 nd1 dtrim1 1k
rd0 nd0 dtrim0 1k
ep4 np4 vss vsup vss {floor(pcode/16) - 2*floor(pcode/32)}
ep3 np3 vss vsup vss {floor(pcode/8) - 2*floor(pcode/16)}
ep2 np2 vss vsup vss {floor(pcode/4) - 2*floor(pcode/8)}
ep1 np1 vss vsup vss {floor(pcode/2) - 2*floor(pcode/4)}
ep0 np0 vss vsup vss {pcode - 2*floor(pcode/2)}
rp4 np4 ptrim4 1k
rp3 np3 ptrim3 1k
rp2 np2 ptrim2 1k
rp1 np1 ptrim1 1k
rp0 np0 ptrim0 1k
.ends trim_pins
