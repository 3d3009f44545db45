* ------------------------------------------------------------------------------
* error_amp.spice    two-stage Miller error amplifier of the regulator
* ------------------------------------------------------------------------------

.subckt error_amp vin gnd en_a en_n inp inn ibias out vout

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibias (4.5 uA) arrives from a mirror leg of the reference
xmb    ibias ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=4  l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail at four units, 18 uA, for pass-gate slew through Cc
xm5    tail  ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=16 l=2 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------------------
* Soft start
* ------------------------------------------------------------------------------

* A fast reference would make VOUT catch up in one slew and overshoot, so Css
* behind the tap and Rss rounds off the last part of its rise. 0.8 pF sets the
* light-load wake-up peak against wake-up time. Css also holds the input gate
* at a low impedance at the loop's crossover, and is discharged while en is
* low, because vref floats with every tap open.
xrss   inn   ing   gnd   sky130_fd_pr__res_high_po w=1 l=120
xcss   ing   gnd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Minimum-width switch: it only discharges Css while off
xscss  ing   en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* Moderate inversion gives gm1 near 150 uS at 9 uA; 32 um2 a side for offset
xm1    out1  inp   tail  gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xm2    pg    ing   tail  gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* Mirror load, diode on the inn side so that inp is non-inverting overall;
* L = 1 for output resistance and first-stage gain; W = 6 keeps its VSG,
* and so the input pair's headroom at 1.62 V, low at 9 uA
xm3    pmir  pg    vin   vin sky130_fd_pr__pfet_01v8_lvt w=6  l=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4    out1  pg    vin   vin sky130_fd_pr__pfet_01v8_lvt w=6  l=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* The diode is closed through 28 kohm, so the balanced out1 sits 0.25 V above
* the mirror gate. The second stage then idles near its threshold, and at
* wake-up the pass gate cannot fall far beyond the no-load level.
xrl    pmir  pg    gnd   sky130_fd_pr__res_high_po w=1 l=85

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* Sized to carry 27 uA at the shifted out1 level, so the first stage sits
* balanced; gm2 sets the pass-gate pole
xm7    out   out1  vin   vin sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2
+ ad=4.35 as=8.7 pd=30.58 ps=61.16
* Sink of 27 uA, twelve units of the replica diode
xm6    out   nsink gnd   gnd sky130_fd_pr__nfet_01v8     w=24 l=1 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Above the zero the first stage gives gm1 Rz, so Rz sets the 10 mA crossover
* and Rz Cc the zero. Rz 17 kohm keeps pm_heavy above 55 deg with the gate held
* by Css (20 kohm gave 45.7 deg); Cc 30 pF puts the zero near 310 kHz for
* pm_noload and still gives gm1 / Cc of 5e6 per second for the undershoot.
xrz    out1  zc    gnd   sky130_fd_pr__res_high_po w=1 l=52
* Cc 30 pF, six 5 pF MIM units
xcc0   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc1   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc3   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc4   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc5   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Sink bias from a replica of the input side
* ------------------------------------------------------------------------------

* The sink only conducts once a quarter-size copy of the inn transistor does,
* so while vref is still below the input range the pass gate is never pulled
* down and VOUT cannot run away towards VIN. Its tail is a half-width copy of
* the bias diode; the PMOS mirror and the sink diode are small because they
* carry only the replica's few microamps, and the 1:12 ratio to the sink sets
* its 27 uA.
xm5r   rtail ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=2  l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1r   rp    ing   rtail gnd sky130_fd_pr__nfet_01v8_lvt w=4  l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr   rp    rp    vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpr2  nsink rp    vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn6b  nsink nsink gnd   gnd sky130_fd_pr__nfet_01v8     w=2  l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Fast gate driver
* ------------------------------------------------------------------------------

* VOUT is coupled onto the gates of two detectors that idle in weak inversion,
* so their current grows about tenfold for each 80 mV that VOUT moves quickly.
* The current goes into out1 and the sink diode, not onto the pass gate: Cc
* and Rz hand a current injected at the gate straight back to xm7.

* Detector biases from the replica leg, so they idle only once vref is in range
xmpb2  nb    rp    vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnb   nb    nb    gnd   gnd sky130_fd_pr__nfet_01v8     w=4  l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* Undershoot detector, 1 Mohm with 1 pF holds a dip for about 1 us
xrbp   rp    gp    gnd   sky130_fd_pr__res_high_po w=0.35 l=1000
xcfp   gp    vout  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Raises out1, 0.7 uA idle
xmpd   out1  gp    pls   vin sky130_fd_pr__pfet_01v8     w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Into the sink diode, so the sink takes twelve times it
xmpd2  nsink gp    pls   vin sky130_fd_pr__pfet_01v8     w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* Limit at about 30 uA for both, so an engaged detector adds slew, not gain
xmpl   pls   rp    vin   vin sky130_fd_pr__pfet_01v8     w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=23.16 ps=34.74

* Overshoot detector. 150 kohm keeps the coupling to about 0.15 us, because a
* longer one reads the rise of VOUT at wake-up as an overshoot and holds the
* pass gate up (wake-up 6.1 us at ff_rc_high with 500 kohm).
xrbn   nb    gn    gnd   sky130_fd_pr__res_high_po w=0.35 l=150
xcfn   gn    vout  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Lowers out1, idles at the same 0.7 uA as xmpd, so the two cancel at out1
xmnd   out1  gn    nls   gnd sky130_fd_pr__nfet_01v8     w=2  l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Limit at about 15 uA
xmnl   nls   nb    gnd   gnd sky130_fd_pr__nfet_01v8     w=28 l=1 nf=14
+ ad=4.06 as=4.64 pd=36.12 ps=41.28

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* Minimum-length switches that conduct only while en is low; the output one
* is 2 um because it holds the pass gate, 360 um of PMOS, at VIN.

xsbias ibias en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xssink nsink en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsout  out   en_a  vin   vin sky130_fd_pr__pfet_01v8     w=2  l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsout1 out1  en_a  vin   vin sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xspg   pg    en_a  vin   vin sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp   rp    en_a  vin   vin sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb   nb    en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire-load estimates, output route to the pass gate and the soft-start
* route from Css to the gates of xm2 and xm1r
cw_out out gnd 20f
cw_ing ing gnd 20f

.ends error_amp
