Reference start-up bench
* ------------------------------------------------------------------------------
* startup.sp    reference start-up from a ramp, dead states and a brown-out
* ------------------------------------------------------------------------------

.include "design/bgr_core.spice"
.include "design/vref_trim.spice"
.include "benches/lib/code16.spice"

* ------------------------------------------------------------------------------
* Start conditions
* ------------------------------------------------------------------------------

* mode 0: VIN ramps from 0 V over 1 ms with en high
* mode 1: VIN held from t = 0, the core dead with en high
* mode 2: VIN up in 2 us, then a brown-out to 0.5 V for 10 us with en high
.param mode = 0
.param preset = 0

* The dead state is the one a brown-out leaves: mirror gates and A1 at VIN,
* start-up detector and tracking latch released, diode nodes at the preset.
.ic v(gate)={vdd} v(xbgr.a1_mirror)={vdd} v(xbgr.ctrl)=0 v(r3_top)=0
+ v(xbgr.hold)=0 v(xbgr.hold_n)={vdd}
+ v(xbgr.node_a)={preset} v(xbgr.node_b)={preset} v(xbgr.node_q2)={preset}

* ------------------------------------------------------------------------------
* Supply, enable and code 16
* ------------------------------------------------------------------------------

.param ramp_end = {mode == 0 ? 1m : 2u}
.param dip_low  = {mode == 2 ? 0.5 : vdd}
vvin vin 0 pwl(0 {mode == 1 ? vdd : 0} {ramp_end} {vdd} 20u {vdd} 21u {dip_low} 31u {dip_low} 32u {vdd})

ren_a  vin en_a 1k
ren_n  en_n 0   1k

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* amp_out and gate tied as in the level above
xbgr vin 0 en_a en_n gate gate i_out r3_top ibias bgr_core
xtrim i_out r3_top vref vin vref_trim16

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------

* Error amplifier input gate, about 0.2 pF
xload_vref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Error amplifier bias diode; vsense_ibias reads the bias leg, which runs at
* the core's current density
vsense_ibias ibias ibias_load 0
xload_ibias ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vref) i(vsense_ibias) i(vvin)

* Slow VIN ramp
alterparam mode = 0
reset
* Largest steps 5 us on the ramp and 100 ns below: the reference levels are
* the same as with 1 us and 20 ns (ss, -20 C)
tran 0.5u 1.05m 0 5u
let ramp_level = -1
let core_current = -1
let supply_current = 1
meas tran ramp_level avg v(vref) from=1.04m to=1.05m
meas tran core_current avg i(vsense_ibias) from=1.04m to=1.05m
meas tran supply_current avg i(vvin) from=1.04m to=1.05m
if ramp_level < 0 or core_current < 0 or supply_current > 0
  echo "error: ramp run not measured"
  quit 1
end
let core_current = core_current * 1e6
let supply_current = -supply_current * 1e6
set ramp = "$&ramp_level"
set core = "$&core_current"
set supply = "$&supply_current"

* Dead core with en high, diode nodes at 0, 0.3 and 0.55 V
foreach level 0 0.3 0.55
  alterparam mode = 1
  alterparam preset = $level
  reset
  tran 5n 20u 0 100n
  let first = -1
  let dead_level = -1
  meas tran first max v(vref) from=0 to=2n
  meas tran dead_level avg v(vref) from=19u to=20u
  if first < -0.5 or dead_level < 0
    echo "error: dead start from $level V not measured"
    quit 1
  end
  if first > 0.1
    echo "error: the dead start from $level V begins with vref at $&first V"
    quit 1
  end
  set dead_$level = "$&dead_level"
end

* Brown-out with en high
alterparam mode = 2
alterparam preset = 0
reset
tran 5n 50u 0 100n
let before = -1
let after = -1
meas tran before avg v(vref) from=19u to=20u
meas tran after  avg v(vref) from=49u to=50u
if before < 0 or after < 0
  echo "error: brown-out run not measured"
  quit 1
end
if before < 0.7 or before > 0.9
  echo "error: reference off its level before the brown-out, $&before V"
  quit 1
end
set brownout = "$&after"

* Worst of the starts
let starts = vector(5)
let starts[0] = $ramp
let starts[1] = $dead_0
let starts[2] = $dead_0.3
let starts[3] = $dead_0.55
let starts[4] = $brownout
let error = abs(starts - 0.8)
let vref_v = starts[0]
let index = 1
while index < 5
  if error[index] > abs(vref_v - 0.8)
    let vref_v = starts[index]
  end
  let index = index + 1
end

echo "vref_ramp_v = $ramp"
echo "vref_dead_0_v = $dead_0"
echo "vref_dead_0p3_v = $dead_0.3"
echo "vref_dead_0p55_v = $dead_0.55"
echo "vref_brownout_v = $brownout"
echo "vref_v = $&vref_v"
echo "i_core_ua = $core"
echo "i_vin_ua = $supply"
.endc

.end
