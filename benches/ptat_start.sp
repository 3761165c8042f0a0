nukta_rail ptat_start: PTAT generator and start-up branch on a supply ramp
.param ramp=1u

* SUPPLY
vsrc vsrc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 1

* GENERATOR, START-UP AND THEIR REAL LOADS
* The start-up branch has its own ammeters on its supply pin and on start.
xptat vdd 0 start iamp ictat idac_out ptat_gen
vbranch vdd vdd_start 0
vstartpin start start_branch 0
xstart vdd_start 0 start_branch startup
xctat vdd 0 ictat vctat ctat_gen
xamp vdd 0 vctat vctat iamp vg error_amp
vidac idac_out idac 0
xdac vdd 0 idac fb_force p4 p3 p2 p1 p0 ptat_dac

* fb_force held at its regulating level, as a testbench stand-in for the divider
vforce fb_force 0 0.52

* ptrim at mid-scale (10000) through 1 kOhm
rp4 vsrc p4 1k
rp3 p3 0 1k
rp2 p2 0 1k
rp1 p1 0 1k
rp0 p0 0 1k

* ramp and supply as node voltages for the post-processing
vramp pramp 0 {ramp}
vlevel plevel 0 {vdd}

* The reference operating point is steered to the running state, so that it
* does not depend on the start-up branch under test.
.nodeset v(start)=0.6 v(xptat.pg)={vdd - 0.7}

.tran 20n {ramp + 100u}

.control
set num_threads=1
op
wrdata running.txt i(vidac)
destroy all
save i(vidac) i(vbranch) i(vstartpin) v(pramp) v(plevel)
run
wrdata ptat_start.txt i(vidac) i(vbranch) i(vstartpin) v(pramp) v(plevel)
.endc
.end
