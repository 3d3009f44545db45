* ------------------------------------------------------------------------------
* code16.spice    vref_trim held at code 16 for block benches
* ------------------------------------------------------------------------------

* For the block benches that drive vref_trim without rail_ctrl: sel16 is
* pulled to VIN and every other select line to ground, each through 1 kohm
* as the benches drive every logic input.
.subckt code16 vin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
rsel16 vin sel16 1k
rsel00 sel0 0 1k
rsel01 sel1 0 1k
rsel02 sel2 0 1k
rsel03 sel3 0 1k
rsel04 sel4 0 1k
rsel05 sel5 0 1k
rsel06 sel6 0 1k
rsel07 sel7 0 1k
rsel08 sel8 0 1k
rsel09 sel9 0 1k
rsel10 sel10 0 1k
rsel11 sel11 0 1k
rsel12 sel12 0 1k
rsel13 sel13 0 1k
rsel14 sel14 0 1k
rsel15 sel15 0 1k
rsel17 sel17 0 1k
rsel18 sel18 0 1k
rsel19 sel19 0 1k
rsel20 sel20 0 1k
rsel21 sel21 0 1k
rsel22 sel22 0 1k
rsel23 sel23 0 1k
rsel24 sel24 0 1k
rsel25 sel25 0 1k
rsel26 sel26 0 1k
rsel27 sel27 0 1k
rsel28 sel28 0 1k
rsel29 sel29 0 1k
rsel30 sel30 0 1k
rsel31 sel31 0 1k
.ends code16

* The tap ladder with its select lines tied to code 16, as every block bench
* without rail_ctrl uses it
.subckt vref_trim16 i_out r3_top vref vin
xcode vin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ code16
xtrim i_out r3_top
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vref 0 vin vref_trim
.ends vref_trim16
