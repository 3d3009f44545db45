* step_fast.sp    load steps from and to light load, 100 ns edges

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load

* Load steps
* 0 to 10 mA at 2 us and back at 10 us, then 0.1 to 10 mA at 30 us and back
* at 38 us, each edge 100 ns.
iload vout 0 pwl(0 0 2u 0 2.1u 10m 10u 10m 10.1u 0 24u 0 25u 0.1m
+                30u 0.1m 30.1u 10m 38u 10m 38.1u 0.1m 52u 0.1m)

* ------------------------------------------------------------------------------
* Supply, en high from the start, code 16
* ------------------------------------------------------------------------------
* The steps start from the regulator's operating point, as a part that has
* idled. Woken from en 8 us before the first step, the overshoot
* comparator's node no was still charged from the wake-up (it decays through
* its diode's subthreshold current), so the driver answered the next rise
* sooner: step_light's 1 us rise read 83.0 against 91.6 mV from the operating
* point (ss, 85 C).
vsupply vin      0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  vin      trim4 1k

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate) @iload[current]
* Largest step 10 ns: against 5 ns every figure moved by 0.7 mV or less (tt,
* -20 C); 20 ns took the 100 ns dips 4 mV shallower
tran 2n 52u 0 10n
set wr_singlescale
set wr_vecnames
wrdata step_fast_waveform.txt v(vout) v(xdut.xloop.gate) @iload[current]

* ------------------------------------------------------------------------------
* Settled levels before each edge and at the end of each hold
* ------------------------------------------------------------------------------
let v_zero   = -999
let v_heavy1 = -999
let v_zero2  = -999
let v_light  = -999
let v_heavy2 = -999
let v_light2 = -999
meas tran v_zero   avg v(vout) from=0 to=2u
meas tran v_heavy1 avg v(vout) from=8u to=10u
meas tran v_zero2  avg v(vout) from=22u to=24u
meas tran v_light  avg v(vout) from=28u to=30u
meas tran v_heavy2 avg v(vout) from=36u to=38u
meas tran v_light2 avg v(vout) from=50u to=52u
if v_zero = -999 or v_heavy1 = -999 or v_zero2 = -999 or v_light = -999 or v_heavy2 = -999 or v_light2 = -999
  echo "error: settled levels not measured"
  quit 1
end
if v_zero < 1.1 or v_light < 1.1
  echo "error: regulator not up before the steps"
  quit 1
end

* ------------------------------------------------------------------------------
* Extremes after each edge
* ------------------------------------------------------------------------------
let min_zero  = -999
let max_zero  = -999
let min_light = -999
let max_light = -999
meas tran min_zero  min v(vout) from=2u to=10u
meas tran max_zero  max v(vout) from=10u to=24u
meas tran min_light min v(vout) from=30u to=38u
meas tran max_light max v(vout) from=38u to=52u
if min_zero = -999 or max_zero = -999 or min_light = -999 or max_light = -999
  echo "error: step extremes not measured"
  quit 1
end

let under_zero_mv  = (v_zero - min_zero)*1e3
let under_light_mv = (v_light - min_light)*1e3
let over_zero_mv   = (max_zero - v_heavy1)*1e3
let over_light_mv  = (max_light - v_heavy2)*1e3
echo "under_zero_mv = $&under_zero_mv"
echo "under_light_mv = $&under_light_mv"
echo "over_zero_mv = $&over_zero_mv"
echo "over_light_mv = $&over_light_mv"

* ------------------------------------------------------------------------------
* Time from the end of each edge until VOUT stays within 2% of its next level
* ------------------------------------------------------------------------------
* Each window runs from the end of an edge to the end of its hold. A band never
* left gives zero; a crossing that can't be found stops the bench.
let failures = 0
let recovery = vector(4)
let edge_end = vector(4)
let hold_end = vector(4)
let level    = vector(4)
compose edge_end values 2.1u 10.1u 30.1u 38.1u
compose hold_end values 10u 24u 38u 52u
let level[0] = v_heavy1
let level[1] = v_zero2
let level[2] = v_heavy2
let level[3] = v_light2
foreach index 0 1 2 3
  let start = edge_end[$index]
  let stop  = hold_end[$index]
  let band_low  = 0.98*level[$index]
  let band_high = 1.02*level[$index]
  let low  = -999
  let high = -999
  meas tran low  min v(vout) from=$&start to=$&stop
  meas tran high max v(vout) from=$&start to=$&stop
  if low = -999 or high = -999
    let failures = failures + 1
  end
  let t_last = start
  if low < band_low
    let t_cross = -999
    meas tran t_cross when v(vout)=$&band_low cross=last from=$&start to=$&stop
    if t_cross = -999
      let failures = failures + 1
    end
    if t_cross > t_last
      let t_last = t_cross
    end
  end
  if high > band_high
    let t_cross = -999
    meas tran t_cross when v(vout)=$&band_high cross=last from=$&start to=$&stop
    if t_cross = -999
      let failures = failures + 1
    end
    if t_cross > t_last
      let t_last = t_cross
    end
  end
  let recovery[$index] = (t_last - start)*1e6
end
if failures > 0
  echo "error: a band crossing was not found"
  quit 1
end

let rise_zero_us     = recovery[0]
let release_zero_us  = recovery[1]
let rise_light_us    = recovery[2]
let release_light_us = recovery[3]
echo "rise_zero_us = $&rise_zero_us"
echo "release_zero_us = $&release_zero_us"
echo "rise_light_us = $&rise_light_us"
echo "release_light_us = $&release_light_us"

* ------------------------------------------------------------------------------
* Worst of each pair
* ------------------------------------------------------------------------------
let under_mv = under_zero_mv
if under_light_mv > under_mv
  let under_mv = under_light_mv
end
let over_mv = over_zero_mv
if over_light_mv > over_mv
  let over_mv = over_light_mv
end
let recovery_us = rise_zero_us
if rise_light_us > recovery_us
  let recovery_us = rise_light_us
end
let release_us = release_zero_us
if release_light_us > release_us
  let release_us = release_light_us
end
echo "under_mv = $&under_mv"
echo "over_mv = $&over_mv"
echo "recovery_us = $&recovery_us"
echo "release_us = $&release_us"
* ------------------------------------------------------------------------------
* Lowest VOUT after each release
* ------------------------------------------------------------------------------
* Referred to a part whose settled level after the release is 1.200 V, so that
* the figure compares with the band of a trimmed part.
let low_zero  = -999
let low_light = -999
meas tran low_zero  min v(vout) from=10u to=24u
meas tran low_light min v(vout) from=38u to=52u
if low_zero = -999 or low_light = -999
  echo "error: release lows not measured"
  quit 1
end
let release_low_zero_v  = 1.2*low_zero/v_zero2
let release_low_light_v = 1.2*low_light/v_light2
let release_low_v = release_low_zero_v
if release_low_light_v < release_low_v
  let release_low_v = release_low_light_v
end
echo "release_low_zero_v = $&release_low_zero_v"
echo "release_low_light_v = $&release_low_light_v"
echo "release_low_v = $&release_low_v"
.endc

.end
