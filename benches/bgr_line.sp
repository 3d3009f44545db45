Reference line bench
* ------------------------------------------------------------------------------
* bgr_line.sp    reference level at both supply ends after en
* ------------------------------------------------------------------------------

.include "design/bgr_core.spice"
.include "design/vref_trim.spice"
.include "benches/lib/code16.spice"

* ------------------------------------------------------------------------------
* Supply 1.62 V, en at 1 us, supply ramped to 1.98 V from 20 to 30 us
* ------------------------------------------------------------------------------

vvin vin 0 pwl(0 1.62 20u 1.62 30u 1.98)

ven_a en_a_drive 0 pwl(0 0    1u 0    1.001u 1.62 20u 1.62 30u 1.98)
ven_n en_n_drive 0 pwl(0 1.62 1u 1.62 1.001u 0)
ren_a en_a_drive en_a 1k
ren_n en_n_drive en_n 1k

* ------------------------------------------------------------------------------
* Reference and its next stage
* ------------------------------------------------------------------------------

xbgr vin 0 en_a en_n gate gate i_out r3_top ibias bgr_core
xtrim i_out r3_top vref vin vref_trim16

xload_vref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_ibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vref) v(xbgr.hold)
* Largest step 100 ns: the two settled levels are the same as with 20 ns
* (ss, 85 C, two seeds)
tran 10n 40u 0 100n

let low_supply = -1
let high_supply = -1
let hold_low = -1
let hold_high = -1
meas tran low_supply  avg v(vref)      from=18u to=20u
meas tran high_supply avg v(vref)      from=38u to=40u
meas tran hold_low    avg v(xbgr.hold) from=18u to=20u
meas tran hold_high   avg v(xbgr.hold) from=38u to=40u
if low_supply < 0 or high_supply < 0 or hold_low < 0 or hold_high < 0
  echo "error: levels not measured"
  quit 1
end
if low_supply < 0.7 or low_supply > 0.9 or high_supply < 0.7 or high_supply > 0.9
  echo "error: reference off its level, $&low_supply V and $&high_supply V"
  quit 1
end

let line_pct = 100*(high_supply - low_supply)/low_supply
echo "vref_low_supply_v = $&low_supply"
echo "vref_high_supply_v = $&high_supply"
echo "line_pct = $&line_pct"
echo "hold_v = $&hold_high"
.endc

.end
