* psrr.sp    supply rejection at 0.1 and 10 mA

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
rdomain vout 0 12k

* ------------------------------------------------------------------------------
* Supply with AC, pins from their own quiet source, code 16
* ------------------------------------------------------------------------------
vsupply vin      0 dc {vdd} ac 1
vpins   hi_drive 0 {vdd}
ren     hi_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  hi_drive trim4 1k

.control
set num_threads=1
save v(vout)
set wr_singlescale
set wr_vecnames
let psrr_10k_db = 1e9
foreach load 12k 120
  alter rdomain $load
  op
  let vout_dc = v(vout)
  if vout_dc < 1.1 or vout_dc > 1.3
    echo "error: operating point not regulating, vout $&vout_dc"
    quit 1
  end
  ac dec 20 100 10meg
  wrdata psrr_{$load}.txt v(vout)
  let gain_10k = -999
  meas ac gain_10k find vdb(vout) at=10k
  if gain_10k = -999
    echo "error: 10 kHz point not measured"
    quit 1
  end
  let rejection = -gain_10k
  if rejection < psrr_10k_db
    let psrr_10k_db = rejection
  end
end
echo "psrr_10k_db = $&psrr_10k_db"
.endc

.end
