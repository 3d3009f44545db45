* load.sp    load regulation from 0.1 to 10 mA

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
* The load comes on after en, so the unpowered output is not driven below ground
iload vout 0 pwl(0 0 2u 0 3u 0.1m 20u 0.1m 30u 10m)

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
save v(vout)
* Largest step 100 ns: the settled levels are the same as with 20 ns (ss,
* both temperatures)
tran 10n 50u 0 100n

* The load ramps over 10 us, slow against the loop, so both levels are static
let vout_light = -999
let vout_heavy = -999
meas tran vout_light avg v(vout) from=18u to=20u
meas tran vout_heavy avg v(vout) from=48u to=50u
if vout_light = -999 or vout_heavy = -999
  echo "error: regulation levels not measured"
  quit 1
end

let reg_mv = abs(vout_light - vout_heavy)*1e3
let vout_light_v = vout_light
let vout_heavy_v = vout_heavy
echo "reg_mv = $&reg_mv"
echo "vout_light_v = $&vout_light_v"
echo "vout_heavy_v = $&vout_heavy_v"
.endc

.end
