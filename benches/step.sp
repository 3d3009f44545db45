* step.sp    load step 1 to 10 mA and back, 1 us edges

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
* The load comes on after en, so the unpowered output is not driven below ground
iload vout 0 pwl(0 0 2u 0 3u 1m 25u 1m 26u 10m 45u 10m 46u 1m)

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
save v(vout) @iload[current]
tran 5n 60u 0 10n
set wr_singlescale
set wr_vecnames
wrdata step_waveform.txt v(vout) @iload[current]

let vout_settled = -999
let vout_min = -999
let vout_max = -999
meas tran vout_settled avg v(vout) from=23u to=25u
meas tran vout_min     min v(vout) from=25u to=45u
meas tran vout_max     max v(vout) from=45u to=60u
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
