* top.sp    whole regulator from a supply ramp and en, code 16

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
rdomain vout 0 1.2k

* ------------------------------------------------------------------------------
* Supply ramp, then en, code 16
* ------------------------------------------------------------------------------
vsupply vin      0 pwl(0 0 10u {vdd})
ven     en_drive 0 pwl(0 0 20u 0 20.001u {vdd})
vhigh   hi_drive 0 pwl(0 0 10u {vdd})
ren     en_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  hi_drive trim4 1k

.control
set num_threads=1
save v(vout) v(en)
* Largest step 100 ns: VOUT is the same as with 20 ns (ss, -20 C)
tran 10n 40u 0 100n
meas tran vout_avg avg v(vout) from=38u to=40u
if length(vout_avg) = 0
  echo "error: vout average not measured"
  quit 1
end
let vout_v = vout_avg
echo "vout_v = $&vout_v"
.endc

.end
