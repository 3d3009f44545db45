* wake.sp    wake-up from en at 10 mA

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
rdomain vout 0 120

* ------------------------------------------------------------------------------
* Supply, en rising at 1 us, code 16
* ------------------------------------------------------------------------------
vsupply vin      0 {vdd}
ven     en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren     en_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  vin      trim4 1k

.control
set num_threads=1
save v(vout) v(en) v(vin) v(xdut.vref) v(xdut.xloop.gate)
* Largest step 50 ns: against 10 ns the wake-up time moved by 0.01 ns and the
* gate level not at all (ss, -20 C)
tran 5n 16u 0 50n
set wr_singlescale
set wr_vecnames
wrdata wake_waveform.txt v(en) v(vout) v(xdut.vref)

* Final values
let vout_final = -999
let vref_final = -999
let gate_final = -999
meas tran vout_final avg v(vout)            from=15u to=16u
meas tran vref_final avg v(xdut.vref)       from=15u to=16u
meas tran gate_final avg v(xdut.xloop.gate) from=15u to=16u
if vout_final = -999 or vref_final = -999 or gate_final = -999
  echo "error: final values not measured"
  quit 1
end

* En edge
let vin_level = -999
meas tran vin_level avg v(vin) from=0 to=1u
let half = 0.5*vin_level
let t_en = -999
meas tran t_en when v(en)=$&half rise=1
if t_en = -999
  echo "error: en edge not found"
  quit 1
end

* Last entry into the 2% band
let band_low  = 0.98*vout_final
let band_high = 1.02*vout_final
let t_low  = -999
let t_high = 0
let vout_peak = -999
meas tran t_low when v(vout)=$&band_low cross=last
meas tran vout_peak max v(vout) from=1u to=16u
if t_low = -999 or vout_peak = -999
  echo "error: vout never reached its band"
  quit 1
end
if vout_peak > band_high
  let t_high = -999
  meas tran t_high when v(vout)=$&band_high cross=last
  if t_high = -999
    echo "error: overshoot crossing not found"
    quit 1
  end
end
let t_settle = t_low
if t_high > t_low
  let t_settle = t_high
end

* Reference within 1%, pass gate within 50 mV
let vref_low  = 0.99*vref_final
let vref_high = 1.01*vref_final
let t_vref_low  = -999
let t_vref_high = 0
let vref_peak = -999
meas tran t_vref_low when v(xdut.vref)=$&vref_low cross=last
meas tran vref_peak max v(xdut.vref) from=1u to=16u
if t_vref_low = -999 or vref_peak = -999
  echo "error: vref never reached its band"
  quit 1
end
if vref_peak > vref_high
  let t_vref_high = -999
  meas tran t_vref_high when v(xdut.vref)=$&vref_high cross=last
  if t_vref_high = -999
    echo "error: vref overshoot crossing not found"
    quit 1
  end
end
let t_vref = t_vref_low
if t_vref_high > t_vref_low
  let t_vref = t_vref_high
end
let gate_band = gate_final + 0.05
let t_gate = -999
meas tran t_gate when v(xdut.xloop.gate)=$&gate_band cross=last
if t_gate = -999
  echo "error: pass gate never reached its band"
  quit 1
end

let t_wake_us = (t_settle - t_en)*1e6
let t_vref_us = (t_vref - t_en)*1e6
let t_gate_us = (t_gate - t_en)*1e6
let vout_final_v = vout_final
echo "t_wake_us = $&t_wake_us"
echo "t_vref_us = $&t_vref_us"
echo "t_gate_us = $&t_gate_us"
echo "vout_final_v = $&vout_final_v"
let gate_final_v = gate_final
echo "gate_final_v = $&gate_final_v"
.endc

.end
