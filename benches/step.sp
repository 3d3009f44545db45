* step.sp    load step 1 to 10 mA and back, 1 us edges

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
* Settled at 1 mA from the operating point, 1 to 10 mA at 2 us, held for
* 20 us, and back at 23 us
iload vout 0 pwl(0 1m 2u 1m 3u 10m 23u 10m 24u 1m)

* ------------------------------------------------------------------------------
* Supply, en high from the start, code 16
* ------------------------------------------------------------------------------
* The step starts from the regulator's operating point, as a part that has
* idled at 1 mA. Woken from en at 1 us with the step at 25 us, the rise after
* the release read 80.7 against 87.3 mV from the operating point (ss, 85 C),
* because the overshoot comparator's node no was still charged from the
* wake-up: discharged by hand for 4 us before the step, the woken run read
* 87.6 mV.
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
save v(vout) @iload[current]
tran 5n 38u 0 10n
set wr_singlescale
set wr_vecnames
wrdata step_waveform.txt v(vout) @iload[current]

let vout_settled = -999
let vout_min = -999
let vout_max = -999
meas tran vout_settled avg v(vout) from=0   to=2u
meas tran vout_min     min v(vout) from=2u  to=23u
meas tran vout_max     max v(vout) from=23u to=38u
if vout_settled = -999 or vout_min = -999 or vout_max = -999
  echo "error: step levels not measured"
  quit 1
end

let undershoot_mv = (vout_settled - vout_min)*1e3
let overshoot_mv  = (vout_max - vout_settled)*1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc

.end
