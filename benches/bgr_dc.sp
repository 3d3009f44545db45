Reference level and temperature span bench
* ------------------------------------------------------------------------------
* bgr_dc.sp    reference level at code 16 and its span over temperature
* ------------------------------------------------------------------------------

.include "design/bgr_core.spice"
.include "design/vref_trim.spice"
.include "benches/lib/code16.spice"

* Diode-node guesses keep the temperature sweep off the zero-current state;
* the sweep is checked against the level reached from en below
.nodeset v(xbgr.node_a)=0.7 v(xbgr.node_b)=0.7 v(xbgr.node_q2)=0.64

* ------------------------------------------------------------------------------
* Supply, enable and code 16
* ------------------------------------------------------------------------------

* en rises at 1 us from off = 1; off = 0 holds it on from the start, for the
* temperature sweep
.param off = 1
vvin   vin     0 {vdd}
ven_a  en_a_in 0 pwl(0 {vdd*(1-off)} 1u {vdd*(1-off)} 1.001u {vdd})
ven_n  en_n_in 0 pwl(0 {vdd*off}     1u {vdd*off}     1.001u 0)
ren_a  en_a_in en_a 1k
ren_n  en_n_in en_n 1k

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* amp_out and gate tied as in the level above
xbgr vin 0 en_a en_n gate gate i_out r3_top ibias bgr_core
xtrim i_out r3_top vref vin vref_trim16

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------

* Run temperature as a voltage, to find its point in the sweep
btemp run_temp 0 v=temper

* Error amplifier input gate on vref and its bias diode on ibias
xload_vref  0     vref  0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_ibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8     w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vref) v(run_temp)

* Start from en at the run's temperature
tran 10n 40u 0 50n
let level = -1
let early = -1
meas tran level avg v(vref) from=38u to=40u
meas tran early avg v(vref) from=33u to=35u
if level < 0.7
  echo "error: vref after en off the reference level or not measured"
  quit 1
end
if level > 0.9
  echo "error: vref after en above the reference level"
  quit 1
end
if abs(level - early) > 1m
  echo "error: vref not settled 40 us after en"
  quit 1
end
set level_text = "$&level"
let index = floor(v(run_temp)[0] + 20.5)
set index_text = "$&index"

* Temperature sweep, every point checked so that a latched or dead state fails
alterparam off = 0
reset
dc temp -20 85 1
let sweep = v(vref)
let count = length(sweep)
if count <> 106
  echo "error: temperature sweep incomplete"
  quit 1
end
let lowest = vecmin(sweep)
let highest = vecmax(sweep)
if lowest < 0.7
  echo "error: vref below 0.7 V in the temperature sweep"
  quit 1
end
if highest > 0.9
  echo "error: vref above 0.9 V in the temperature sweep"
  quit 1
end

* The sweep must sit on the state reached from en: compare at the run's
* temperature
let swept = sweep[$index_text]
if abs(swept - $level_text) > 2m
  echo "error: swept level differs from the level reached from en"
  quit 1
end

let level_27 = sweep[47]
let span_pct = (highest - lowest) / level_27 * 100

echo "vref_v = $level_text"
echo "vref_sweep_27_v = $&level_27"
echo "vref_min_v = $&lowest"
echo "vref_max_v = $&highest"
echo "span_pct = $&span_pct"
.endc

.end
