known loop for the Tian probe: two poles, finite source and load impedance
* forward path from the load node y to the driver node x
g1 a 0 y 0 1m
r1 a 0 1meg
c1 a 0 1.59155p
e2 b1 0 a 0 1
r2 b1 b 1k
c2 b 0 15.9155p
e3 s 0 b 0 1
rs s x 10k
* load at the break point
rl y 0 100k
cl y 0 1.59155p
* probe
vi x y dc 0 ac {1-tmode}
ii 0 x dc 0 ac {tmode}
.param tmode=0
.control
set num_threads=1
ac dec 20 1k 1g
wrdata voltage_run.txt v(x) i(vi)
alterparam tmode=1
reset
ac dec 20 1k 1g
wrdata current_run.txt v(x) i(vi)
.endc
.end
