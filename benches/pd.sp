* pd.sp    power-down supply current, en low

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
* Supply, en held low, code 16
* ------------------------------------------------------------------------------
* The pins are driven from their own source so that vsupply carries only the macro's current
vsupply vin      0 {vdd}
vpins   hi_drive 0 {vdd}
ren     0        en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  hi_drive trim4 1k

.control
set num_threads=1
save i(vsupply)
tran 10n 10u 0 50n

let i_avg = -999
meas tran i_avg avg i(vsupply) from=5u to=10u
if i_avg = -999
  echo "error: supply current not measured"
  quit 1
end

let ipd_ua = -i_avg*1e6
echo "ipd_ua = $&ipd_ua"
.endc

.end
