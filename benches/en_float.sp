* en_float.sp    supply ramp with en left open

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
* Supply ramp, en open, code 16
* ------------------------------------------------------------------------------
* en has no source at all, so only the macro's own pull-down holds it. The
* trim pins are driven from their own ramp so that vsupply carries only the
* macro's current.
vsupply vin      0 pwl(0 0 10u {vdd})
vpins   hi_drive 0 pwl(0 0 10u {vdd})
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  hi_drive trim4 1k

.control
set num_threads=1
save v(vout) v(en) i(vsupply)
tran 10n 40u 0 50n

let vout_avg = -999
let vout_max = -999
let en_max   = -999
let i_avg    = -999
meas tran vout_avg avg v(vout)       from=30u to=40u
meas tran vout_max max v(vout)       from=0   to=40u
meas tran en_max   max v(en)         from=0   to=40u
meas tran i_avg    avg i(vsupply)    from=30u to=40u
if vout_avg = -999 or vout_max = -999 or en_max = -999 or i_avg = -999
  echo "error: en_float figures not measured"
  quit 1
end

let vout_v      = vout_avg
let vout_peak_v = vout_max
let en_peak_v   = en_max
let isupply_ua  = -i_avg*1e6
echo "vout_v = $&vout_v"
echo "vout_peak_v = $&vout_peak_v"
echo "en_peak_v = $&en_peak_v"
echo "isupply_ua = $&isupply_ua"
.endc

.end
