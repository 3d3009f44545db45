two-pole loop of known margin broken by double injection
* ------------------------------------------------------------------------------
* two_pole_loop.sp    ideal two-pole loop for the margin arithmetic
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

* first stage, inverting, pole at 1 kHz
g1    n1  0   l   0   1m
r1    n1  0   100k
c1    n1  0   1.5915n

* second stage, driver impedance at d
g2    0   d   n1  0   20m
rs    d   0   1k
cs    d   0   100p

* load impedance at l
rl    l   0   1k
cl    l   0   218p

* break
vinj  l   d   dc 0  ac 1
iinj  0   d   dc 0  ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac dec 20 10 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
let vd = ac1.v(d)
let vl = ac1.v(l)
let iv = ac2.i(vinj)
set wr_singlescale
set wr_vecnames
wrdata two_pole.loop vd vl iv
.endc

.end
