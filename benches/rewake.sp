* rewake.sp    re-wake after short en low pulses at 10 mA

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
* Wake at 1 us, then en low for 50 ns at 12 us, 200 ns at 22 us, 1 us at 32 us.
* Against pulses 15 us apart the worst wake-up moved by 7 ns or less (ss and
* ff_rc_high, both temperature ends).
* ------------------------------------------------------------------------------
vsupply vin      0 {vdd}
ven     en_drive 0 pwl(0 0 1u 0 1.001u {vdd}
+                      12u {vdd} 12.001u 0 12.05u 0 12.051u {vdd}
+                      22u {vdd} 22.001u 0 22.2u  0 22.201u {vdd}
+                      32u {vdd} 32.001u 0 33u    0 33.001u {vdd})
ren     en_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  vin      trim4 1k

.control
set num_threads=1
save v(vout) v(en) v(vin)
* Largest step 50 ns: against 10 ns the worst wake-up moved by 0.4 ns (tt,
* -20 C)
tran 5n 42u 0 50n

let vin_level = -999
meas tran vin_level avg v(vin) from=0 to=1u
let half = 0.5*vin_level

* Settled level before the first pulse
let vout_final = -999
meas tran vout_final avg v(vout) from=11u to=12u
if vout_final = -999 or vin_level = -999
  echo "error: settled level not measured"
  quit 1
end
let band_low  = 0.98*vout_final
let band_high = 1.02*vout_final

* Each window: en rise, last entry into the 2% band before the next pulse
let t_rewake_us = 0
let t_window = vector(3)
let window = 0
foreach t_start 12u 22u 32u
  let window = window + 1
  let t_stop = $t_start + 10u
  let t_rise = -999
  meas tran t_rise when v(en)=$&half rise=1 from=$t_start to=$&t_stop
  let t_low = -999
  let t_high = 0
  let peak = -999
  meas tran t_low when v(vout)=$&band_low cross=last from=$&t_rise to=$&t_stop
  meas tran peak max v(vout) from=$&t_rise to=$&t_stop
  if t_rise = -999 or peak = -999
    echo "error: window $&window not measured"
    quit 1
  end
  if t_low = -999
    let trough = -999
    meas tran trough min v(vout) from=$&t_rise to=$&t_stop
    if trough > band_low
      let t_low = t_rise
    else
      echo "error: window $&window never settled"
      quit 1
    end
  end
  if peak > band_high
    let t_high = -999
    meas tran t_high when v(vout)=$&band_high cross=last from=$&t_rise to=$&t_stop
    if t_high = -999
      echo "error: window $&window overshoot crossing not found"
      quit 1
    end
  end
  let t_settle = t_low
  if t_high > t_low
    let t_settle = t_high
  end
  let t_this = (t_settle - t_rise)*1e6
  let t_window[window - 1] = t_this
  if t_this > t_rewake_us
    let t_rewake_us = t_this
  end
end
let t_50ns = t_window[0]
let t_200ns = t_window[1]
let t_1us = t_window[2]
echo "t_rewake_50ns_us = $&t_50ns"
echo "t_rewake_200ns_us = $&t_200ns"
echo "t_rewake_1us_us = $&t_1us"
echo "t_rewake_us = $&t_rewake_us"
.endc

.end
