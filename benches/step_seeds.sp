* step_seeds.sp    short load step from no load and its release, for seeds

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load

* Load step
* 0 to 10 mA at 2 us and back at 7 us, 1 us edges. The step from and the
* release to no load are the worse pair of step_light at every corner.
iload vout 0 pwl(0 0 2u 0 3u 10m 7u 10m 8u 0 16u 0)

* ------------------------------------------------------------------------------
* Supply, en high from the start, code 16
* ------------------------------------------------------------------------------
* The step starts from the regulator's operating point at no load, as a part
* that has idled (benches/step.sp says why). Woken 7 us before the step, the
* dip of seed 5 at ff_rc_high read 200.1 mV, against 222.9 mV from the
* operating point.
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
save v(vout) v(xdut.xloop.gate) @iload[current] @m.xdut.xloop.xamp.xsh.msky130_fd_pr__nfet_01v8[id]
tran 5n 16u 0 10n
set wr_singlescale
set wr_vecnames
wrdata step_seeds_waveform.txt v(vout) v(xdut.xloop.gate) @iload[current]

* ------------------------------------------------------------------------------
* Settled levels
* ------------------------------------------------------------------------------
let v_zero  = -999
let v_heavy = -999
let v_end   = -999
meas tran v_zero  avg v(vout) from=1u  to=2u
meas tran v_heavy avg v(vout) from=6u  to=7u
meas tran v_end   avg v(vout) from=15u to=16u
let shunt_rest = -999
meas tran shunt_rest avg @m.xdut.xloop.xamp.xsh.msky130_fd_pr__nfet_01v8[id] from=1u to=2u
if shunt_rest = -999
  echo "error: shunt current at rest not measured"
  quit 1
end
let shunt_rest_ua = shunt_rest*1e6
if v_zero = -999 or v_heavy = -999 or v_end = -999
  echo "error: settled levels not measured"
  quit 1
end
if v_zero < 1.1
  echo "error: regulator not up before the step"
  quit 1
end

* ------------------------------------------------------------------------------
* Dip, rise and the lowest VOUT after the release
* ------------------------------------------------------------------------------
let v_min     = -999
let v_max     = -999
let v_release = -999
meas tran v_min     min v(vout) from=2u  to=7u
meas tran v_max     max v(vout) from=7u  to=16u
meas tran v_release min v(vout) from=7u  to=16u
if v_min = -999 or v_max = -999 or v_release = -999
  echo "error: step extremes not measured"
  quit 1
end

let under_mv = (v_zero - v_min)*1e3
let over_mv  = (v_max - v_heavy)*1e3
echo "under_mv = $&under_mv"
echo "over_mv = $&over_mv"

* A seed is judged at code 16, before its trim, so the lowest VOUT is scaled
* to a part whose no-load level is trimmed to 1.200 V.
let release_low_v = 1.2*v_release/v_zero
let settle_mv     = (v_end - v_zero)*1e3
echo "release_low_v = $&release_low_v"
echo "settle_mv = $&settle_mv"
echo "shunt_rest_ua = $&shunt_rest_ua"
.endc

.end
