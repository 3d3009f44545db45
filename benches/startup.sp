Reference start-up bench
* ------------------------------------------------------------------------------
* startup.sp    reference start-up from a slow ramp and from preset nodes
* ------------------------------------------------------------------------------

.include "design/bgr_core.spice"
.include "design/vref_trim.spice"
.include "benches/lib/code16.spice"

* ------------------------------------------------------------------------------
* Start conditions
* ------------------------------------------------------------------------------

* ramp = 1 ramps VIN from 0 V over 1 ms; ramp = 0 holds VIN from t = 0
* while the diode nodes start from the preset level
.param ramp = 1
.param preset = 0

.ic v(xbgr.node_a)={preset} v(xbgr.node_b)={preset} v(xbgr.node_q2)={preset}

* ------------------------------------------------------------------------------
* Supply, enable and code 16
* ------------------------------------------------------------------------------

vvin vin 0 pwl(0 {vdd*(1-ramp)} 1m {vdd})

ren_a  vin en_a 1k
ren_n  en_n 0   1k

xcode vin
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ code16

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* amp_out and gate tied as in the level above
xbgr vin 0 en_a en_n gate gate i_out r3_top ibias bgr_core
xtrim i_out r3_top
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vref 0 vin vref_trim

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
alterparam ramp = 1
alterparam preset = 0
reset
tran 0.5u 1.05m 0 1u
let ramp_level = -1
let core_current = -1
let supply_current = 1
meas tran ramp_level avg v(vref) from=1.04m to=1.05m
meas tran core_current avg i(vsense_ibias) from=1.04m to=1.05m
meas tran supply_current avg i(vvin) from=1.04m to=1.05m
if ramp_level < 0
  echo "error: vref_ramp_v not measured"
  quit 1
end
if core_current < 0
  echo "error: i_core_ua not measured"
  quit 1
end
if supply_current > 0
  echo "error: i_vin_ua not measured"
  quit 1
end
let core_current = core_current * 1e6
let supply_current = -supply_current * 1e6
set ramp = "$&ramp_level"
set core = "$&core_current"
set supply = "$&supply_current"

* Diode nodes preset low, inside the dead zone
alterparam ramp = 0
alterparam preset = 0.3
reset
tran 5n 20u 0 20n
let low_level = -1
meas tran low_level avg v(vref) from=19u to=20u
if low_level < 0
  echo "error: vref_preset_low_v not measured"
  quit 1
end
set low = "$&low_level"

* Diode nodes preset at the edge of the dead zone
alterparam ramp = 0
alterparam preset = 0.55
reset
tran 5n 20u 0 20n
let high_level = -1
meas tran high_level avg v(vref) from=19u to=20u
if high_level < 0
  echo "error: vref_preset_high_v not measured"
  quit 1
end
set high = "$&high_level"

* Worst of the three starts
let ramp = $ramp
let low = $low
let high = $high
let vref_v = ramp
if abs(low - 0.8) > abs(vref_v - 0.8)
  let vref_v = low
end
if abs(high - 0.8) > abs(vref_v - 0.8)
  let vref_v = high
end

echo "vref_ramp_v = $ramp"
echo "vref_preset_low_v = $low"
echo "vref_preset_high_v = $high"
echo "vref_v = $&vref_v"
echo "i_core_ua = $core"
echo "i_vin_ua = $supply"
.endc

.end
