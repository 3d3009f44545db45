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
let run_t = v(run_temp)[0]
set run_t_text = "$&run_t"

* Temperature sweep in 2.5 C steps, every point checked so that a latched or
* dead state fails. In the kit's compatibility mode each point is a solve of
* its own, so the step sets the bench's time. 1 C steps took twice as long
* and read the span within 0.008 points (0.2185 against 0.2258% at tt), which
* is the solver's own scatter: reltol 1e-4 is 80 uV at VREF
alterparam off = 0
reset
dc temp -20 85 2.5
let sweep = v(vref)
let count = length(sweep)
if count <> 43
  echo "error: temperature sweep incomplete"
  quit 1
end
let lowest = vecmin(sweep)
let highest = vecmax(sweep)
set lowest_text = "$&lowest"
set highest_text = "$&highest"

* 27 C lies off the grid, so its level is an operating point of its own, in
* the same state as the sweep, and counts in the span. Each analysis makes a
* plot of its own, so values pass between them as text.
option temp=27
op
let level_27 = v(vref)
let lowest = $lowest_text
let highest = $highest_text
if level_27 < lowest
  let lowest = level_27
end
if level_27 > highest
  let highest = level_27
end
if lowest < 0.7
  echo "error: vref below 0.7 V in the temperature sweep"
  quit 1
end
if highest > 0.9
  echo "error: vref above 0.9 V in the temperature sweep"
  quit 1
end
let span_pct = (highest - lowest) / level_27 * 100
set level_27_text = "$&level_27"
set lowest_text = "$&lowest"
set highest_text = "$&highest"
set span_text = "$&span_pct"

* The swept state must be the one reached from en: an operating point at the
* run's temperature, against the level after en. At 27 C that point is the one
* above.
set swept_text = "$level_27_text"
if abs($run_t_text - 27) > 0.01
  option temp=$run_t_text
  op
  let swept = v(vref)
  set swept_text = "$&swept"
end
if abs($swept_text - $level_text) > 2m
  echo "error: swept level differs from the level reached from en"
  quit 1
end

echo "vref_v = $level_text"
echo "vref_sweep_27_v = $level_27_text"
echo "vref_min_v = $lowest_text"
echo "vref_max_v = $highest_text"
echo "span_pct = $span_text"
.endc

.end
