* iq.sp    quiescent current at no load

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load

* ------------------------------------------------------------------------------
* Supply, en rising at 1 us, code 16
* ------------------------------------------------------------------------------
* The pins are driven from their own source so that vsupply carries only the macro's current
vsupply vin      0 {vdd}
vpins   hi_drive 0 {vdd}
ven     en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren     en_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  hi_drive trim4 1k

.control
set num_threads=1
save i(vsupply) v(vout)
* Largest step 100 ns: the averages are the same as with 20 ns (tt)
tran 10n 30u 0 100n

let i_avg = -999
let vout_avg = -999
meas tran i_avg    avg i(vsupply) from=20u to=30u
meas tran vout_avg avg v(vout)    from=20u to=30u
if i_avg = -999 or vout_avg = -999
  echo "error: supply current not measured"
  quit 1
end
if vout_avg < 1.1
  echo "error: regulator not up, vout $&vout_avg"
  quit 1
end

let iq_ua = -i_avg*1e6
echo "iq_ua = $&iq_ua"
.endc

.end
