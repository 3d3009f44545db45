Reference amplifier loop bench
* ------------------------------------------------------------------------------
* bgr_loop.sp    A1 loop gain by double injection at amp_out
* ------------------------------------------------------------------------------

.include "design/bgr_core.spice"
.include "design/vref_trim.spice"
.include "benches/lib/code16.spice"

.param vac = 1
.param iac = 0

* Diode-node guesses keep the operating point off the zero-current state
.nodeset v(xbgr.node_a)=0.7 v(xbgr.node_b)=0.7 v(xbgr.node_q2)=0.64

* ------------------------------------------------------------------------------
* Supply, enable and code 16
* ------------------------------------------------------------------------------

vvin vin 0 {vdd}

ren_a  vin en_a 1k
ren_n  en_n 0   1k

* ------------------------------------------------------------------------------
* Reference with the loop broken at amp_out
* ------------------------------------------------------------------------------

xbgr vin 0 en_a en_n amp_out gate i_out r3_top ibias bgr_core
xtrim i_out r3_top vref vin vref_trim16

* Driver amp_out, load gate
vinj gate amp_out dc 0 ac {vac}
iinj 0    amp_out dc 0 ac {iac}

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------

xload_vref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_ibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(amp_out) v(gate) v(vref) i(vinj)

* Each AC run starts from the same operating point; both are checked,
* because the core also has a latched state near 1.6 V and a dead one

* Voltage injection
alterparam vac = 1
alterparam iac = 0
reset
op
let level = v(vref)
if level < 0.7 or level > 0.9
  echo "error: operating point off the reference level, $&level V"
  quit 1
end
set dc_level = "$&level"
ac dec 40 10 1g
set voltage_run = "$curplot"

* Current injection
alterparam vac = 0
alterparam iac = 1
reset
op
let level = v(vref)
if level < 0.7 or level > 0.9
  echo "error: operating point off the reference level, $&level V"
  quit 1
end
ac dec 40 10 1g
let vd = {$voltage_run}.v(amp_out)
let vl = {$voltage_run}.v(gate)
let iv = i(vinj)

set wr_singlescale
set wr_vecnames
wrdata bgr.loop vd vl iv

echo "vref_dc_v = $dc_level"
.endc

.end
