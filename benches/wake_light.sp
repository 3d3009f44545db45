* wake_light.sp    wake-up from en at no load and 0.1 mA

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
rdomain vout 0 12k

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
save v(vout) v(en) v(vin) @m.xdut.xloop.xamp.xsh.msky130_fd_pr__nfet_01v8[id]

* 1 Gohm stands for no load, so the divider alone discharges an overshoot
let vout_peak_v = 0
let t_wake_light_us = 0
let shunt_peak_ua = 0
let shunt_rest_ua = 0
foreach load 1g 12k
  alter rdomain $load
  * Largest step 50 ns: against 10 ns the time moved by 0.3 ns and the peak
  * not at all (ss, -20 C)
  tran 5n 21u 0 50n

  let vin_level = -999
  let vout_final = -999
  let vout_peak = -999
  meas tran vin_level  avg v(vin)  from=0   to=1u
  meas tran vout_final avg v(vout) from=20u to=21u
  meas tran vout_peak  max v(vout) from=1u  to=21u
  if vin_level = -999 or vout_final = -999 or vout_peak = -999
    echo "error: levels not measured at load $load"
    quit 1
  end
  let half = 0.5*vin_level
  let band_low  = 0.98*vout_final
  let band_high = 1.02*vout_final

  let t_en = -999
  let t_low = -999
  let t_high = 0
  meas tran t_en  when v(en)=$&half rise=1
  meas tran t_low when v(vout)=$&band_low cross=last
  if t_en = -999 or t_low = -999
    echo "error: wake not measured at load $load"
    quit 1
  end
  if vout_peak > band_high
    let t_high = -999
    meas tran t_high when v(vout)=$&band_high cross=last
    if t_high = -999
      echo "error: overshoot crossing not found at load $load"
      quit 1
    end
  end
  let t_settle = t_low
  if t_high > t_low
    let t_settle = t_high
  end

  let t_this = (t_settle - t_en)*1e6
  if t_this > t_wake_light_us
    let t_wake_light_us = t_this
  end
  if vout_peak > vout_peak_v
    let vout_peak_v = vout_peak
  end

  * The shunt on VOUT, through the wake-up and settled: its drain current
  let shunt_peak = -999
  let shunt_rest = -999
  meas tran shunt_peak max @m.xdut.xloop.xamp.xsh.msky130_fd_pr__nfet_01v8[id] from=1u to=21u
  meas tran shunt_rest avg @m.xdut.xloop.xamp.xsh.msky130_fd_pr__nfet_01v8[id] from=20u to=21u
  if shunt_peak = -999 or shunt_rest = -999
    echo "error: shunt current not measured at load $load"
    quit 1
  end
  if shunt_peak*1e6 > shunt_peak_ua
    let shunt_peak_ua = shunt_peak*1e6
  end
  if shunt_rest*1e6 > shunt_rest_ua
    let shunt_rest_ua = shunt_rest*1e6
  end
end
echo "t_wake_light_us = $&t_wake_light_us"
echo "vout_peak_v = $&vout_peak_v"
echo "shunt_peak_ua = $&shunt_peak_ua"
echo "shunt_rest_ua = $&shunt_rest_ua"
.endc

.end
