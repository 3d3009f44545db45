Reference wake-up bench
* ------------------------------------------------------------------------------
* bgr_wake.sp    reference settling from en, with its peak
* ------------------------------------------------------------------------------

.include "design/bgr_core.spice"
.include "design/vref_trim.spice"
.include "benches/lib/code16.spice"

* ------------------------------------------------------------------------------
* Supply, en at 1 us through 1 kohm, code 16
* ------------------------------------------------------------------------------

vvin vin 0 {vdd}

ven_a en_a_drive 0 pwl(0 0     1u 0     1.001u {vdd})
ven_n en_n_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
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
save v(vref)
tran 5n 10u 0 10n

let final = -1
let peak = -1
meas tran final avg v(vref) from=9u to=10u
meas tran peak  max v(vref) from=1u to=10u
if final < 0 or peak < 0
  echo "error: reference levels not measured"
  quit 1
end
if final < 0.7 or final > 0.9
  echo "error: reference settled off its level, $&final V"
  quit 1
end

* Last exit from the 1% band, below or above
let band_low  = 0.99*final
let band_high = 1.01*final
let t_low  = -1
let t_high = 0
meas tran t_low when v(vref)=$&band_low cross=last
if t_low < 0
  echo "error: reference never crossed into its band"
  quit 1
end
if peak > band_high
  let t_high = -1
  meas tran t_high when v(vref)=$&band_high cross=last
  if t_high < 0
    echo "error: overshoot crossing not found"
    quit 1
  end
end
let t_settle = t_low
if t_high > t_low
  let t_settle = t_high
end

let t_ref_us = (t_settle - 1u)*1e6
let peak_pct = 100*(peak - final)/final
echo "vref_final_v = $&final"
echo "t_ref_us = $&t_ref_us"
echo "peak_pct = $&peak_pct"
.endc

.end
