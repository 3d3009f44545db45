* ------------------------------------------------------------------------------
* bgr_core.spice    current-mode bandgap core with start-up
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Resistor unit strings
* ------------------------------------------------------------------------------

* Every core resistor and the trim ladder use this one res_high_po unit
* (w 1.41, l 8, about 2.1 kohm), so their ratios track over process and
* temperature. Ten units in series make one string.
.subckt bgr_core_string10 top bottom gnd
xr0  top n1     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr1  n1  n2     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr2  n2  n3     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3  n3  n4     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr4  n4  n5     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr5  n5  n6     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr6  n6  n7     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr7  n7  n8     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr8  n8  n9     gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr9  n9  bottom gnd sky130_fd_pr__res_high_po w=1.41 l=8
.ends bgr_core_string10

.subckt bgr_core vin gnd en_a en_n amp_out gate i_out r3_top ibias

* ------------------------------------------------------------------------------
* PNP pair, 1:8
* ------------------------------------------------------------------------------

* Q2 is eight separate units so that each draws its own mismatch; the array
* is drawn 3 by 3 with Q1 at the centre.
xq1  gnd gnd node_a  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h gnd gnd node_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ------------------------------------------------------------------------------
* R1, 13 units
* ------------------------------------------------------------------------------

* About 27 kohm: ln 8 VT / R1 gives about 2 uA of PTAT current a branch at
* 27 C
xr1s  node_b r1_10  gnd bgr_core_string10
xr1a  r1_10  r1_11  gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr1b  r1_11  r1_12  gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr1c  r1_12  node_q2 gnd sky130_fd_pr__res_high_po w=1.41 l=8

* ------------------------------------------------------------------------------
* R2a and R2b, 130 units each
* ------------------------------------------------------------------------------

* R2 = 10 R1 puts the temperature slope of VREF near zero after a 27 C trim
* (design review finding R9; the trim bench sweeps -20 to 85 C)
xr2a00 node_a r2a_1  gnd bgr_core_string10
xr2a01 r2a_1  r2a_2  gnd bgr_core_string10
xr2a02 r2a_2  r2a_3  gnd bgr_core_string10
xr2a03 r2a_3  r2a_4  gnd bgr_core_string10
xr2a04 r2a_4  r2a_5  gnd bgr_core_string10
xr2a05 r2a_5  r2a_6  gnd bgr_core_string10
xr2a06 r2a_6  r2a_7  gnd bgr_core_string10
xr2a07 r2a_7  r2a_8  gnd bgr_core_string10
xr2a08 r2a_8  r2a_9  gnd bgr_core_string10
xr2a09 r2a_9  r2a_10 gnd bgr_core_string10
xr2a10 r2a_10 r2a_11 gnd bgr_core_string10
xr2a11 r2a_11 r2a_12 gnd bgr_core_string10
xr2a12 r2a_12 gnd    gnd bgr_core_string10

xr2b00 node_b r2b_1  gnd bgr_core_string10
xr2b01 r2b_1  r2b_2  gnd bgr_core_string10
xr2b02 r2b_2  r2b_3  gnd bgr_core_string10
xr2b03 r2b_3  r2b_4  gnd bgr_core_string10
xr2b04 r2b_4  r2b_5  gnd bgr_core_string10
xr2b05 r2b_5  r2b_6  gnd bgr_core_string10
xr2b06 r2b_6  r2b_7  gnd bgr_core_string10
xr2b07 r2b_7  r2b_8  gnd bgr_core_string10
xr2b08 r2b_8  r2b_9  gnd bgr_core_string10
xr2b09 r2b_9  r2b_10 gnd bgr_core_string10
xr2b10 r2b_10 r2b_11 gnd bgr_core_string10
xr2b11 r2b_11 r2b_12 gnd bgr_core_string10
xr2b12 r2b_12 gnd    gnd bgr_core_string10

* ------------------------------------------------------------------------------
* R3 main, 79 6/7 units
* ------------------------------------------------------------------------------

* The last 6/7 unit (one unit beside a string of six) sets code 16 to 0.800 V
* at tt, 27 C.
xr3s0 r3_top r3_1  gnd bgr_core_string10
xr3s1 r3_1   r3_2  gnd bgr_core_string10
xr3s2 r3_2   r3_3  gnd bgr_core_string10
xr3s3 r3_3   r3_4  gnd bgr_core_string10
xr3s4 r3_4   r3_5  gnd bgr_core_string10
xr3s5 r3_5   r3_6  gnd bgr_core_string10
xr3s6 r3_6   r3_7  gnd bgr_core_string10
xr3a  r3_7   r3_8  gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3b  r3_8   r3_9  gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3c  r3_9   r3_10 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3d  r3_10  r3_11 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3e  r3_11  r3_12 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3f  r3_12  r3_13 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3g  r3_13  r3_14 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3h  r3_14  r3_15 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3i  r3_15  r3_16 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3j  r3_16  gnd   gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3k  r3_16  r3_17 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3l  r3_17  r3_18 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3m  r3_18  r3_19 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3n  r3_19  r3_20 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3o  r3_20  r3_21 gnd sky130_fd_pr__res_high_po w=1.41 l=8
xr3p  r3_21  gnd   gnd sky130_fd_pr__res_high_po w=1.41 l=8

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

* Each leg is two halves, drawn A B C C B A, so that the schematic uses the
* model bin of the layout. 93 um2 a leg, half the first cut's, halves the
* gate capacitance that A1 and the start-up leg must move, and the untrimmed
* spread stays near 2.6% three sigma. lvt leaves headroom above i_out at
* 1.62 V, ss, -20 C.
xm_a_l   node_a_d gate vin vin sky130_fd_pr__pfet_01v8_lvt w=3.5 l=13.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm_a_r   node_a_d gate vin vin sky130_fd_pr__pfet_01v8_lvt w=3.5 l=13.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm_b_l   node_b_d gate vin vin sky130_fd_pr__pfet_01v8_lvt w=3.5 l=13.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm_b_r   node_b_d gate vin vin sky130_fd_pr__pfet_01v8_lvt w=3.5 l=13.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm_out_l i_out  gate vin vin sky130_fd_pr__pfet_01v8_lvt w=3.5 l=13.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm_out_r i_out  gate vin vin sky130_fd_pr__pfet_01v8_lvt w=3.5 l=13.3 ad=1.015 as=1.015 pd=7.58 ps=7.58

* The core legs feed the diode nodes through about 33 kohm, so their drains
* sit within about 0.1 V of i_out (0.83 V) over temperature, and the three
* legs' currents move alike with VIN. With the drains 0.24 V apart, the
* output leg's current moved by up to 0.21% from 1.62 to 1.98 V (ss, 85 C,
* over seeds). More resistance overcorrects at -20 C, where the core legs
* near triode at 1.62 V.
xr_eq_a node_a_d node_a gnd sky130_fd_pr__res_high_po w=0.35 l=35
xr_eq_b node_b_d node_b gnd sky130_fd_pr__res_high_po w=0.35 l=35

* Bias leg for the error amplifier at the core's current density; matching
* does not matter here, so it is small to keep the gate capacitance down
xm_ibias ibias gate vin vin sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ------------------------------------------------------------------------------
* Amplifier A1
* ------------------------------------------------------------------------------

* Tail bias, a mirror leg of about 1 uA into an NMOS diode. The 200 kohm
* source resistor limits the tail when the gates are low. Without it the tail
* outgrows the load diode and A1 latches with the core fully on (seen on the
* VIN ramp at tt and ff, -20 C). The diode and tail are short so that the
* tail is up by the time the start-up leg lets go; at L = 4 it lagged by
* about 0.5 us and A1 could only pull the gates down.
xr_a1_deg0  vin     a1_deg1 gnd sky130_fd_pr__res_high_po w=0.35 l=110
xr_a1_deg1  a1_deg1 a1_deg  gnd sky130_fd_pr__res_high_po w=0.35 l=110
xm_a1_leg   a1_bias gate    a1_deg vin sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm_a1_diode a1_bias a1_bias gnd gnd sky130_fd_pr__nfet_01v8     w=2   l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xm_a1_tail  a1_tail a1_bias gnd gnd sky130_fd_pr__nfet_01v8     w=4   l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Input pair, lvt for common mode down to 0.59 V at ss, -20 C, and sized for
* an offset near 0.55 mV one sigma; halves drawn A B B A
xm_a1_inp_l a1_mirror node_b a1_tail gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_a1_inp_r a1_mirror node_b a1_tail gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_a1_inn_l amp_out   node_a a1_tail gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_a1_inn_r amp_out   node_a a1_tail gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Load at the mirror's current density, so the balanced output sits at the
* gate voltage that the core needs. At a quarter of the first cut's area its
* pole sits near 4 MHz, clear of the 0.6 to 1 MHz crossover.
xm_a1_ld a1_mirror a1_mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=1.1 l=9.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm_a1_lo amp_out   a1_mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=1.1 l=9.5 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Start-up leg
* ------------------------------------------------------------------------------

* The detector watches r3_top, the output leg's current in R3 main. It sits
* near 0.77 V at nominal current whatever the resistor corner, so the release
* fraction follows the core current and not the sheet resistance.

* Detector, a weak long PMOS (L = 8) against a wide lvt NMOS, so that it
* trips near 0.45 V, about 60% of the level. r3_top lags the core current by
* the charging of R3 and the ladder, so an earlier trip avoids overshoot.
xm_su_en  su_pu  en_n  vin   vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_su_pu  ctrl   r3_top su_pu vin sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_su_det ctrl   r3_top gnd   gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pull-down on the mirror gates, a small switch and about 300 kohm, which
* alone sets the pull current. The resistor slows the gates as they near
* their level, so the lag of r3_top costs only a few millivolts. At 40 kohm
* the reference overshot at 1.98 V, where the gates start higher and fall
* faster, and at 200 kohm the extracted core still overshot by 3.5% at ss,
* -20 C, 1.98 V. Three segments keep the drawn resistor short.
xm_su_pull su_pull ctrl    gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_su_pull0 gate     su_pull1 gnd    sky130_fd_pr__res_high_po w=0.35 l=107
xr_su_pull1 su_pull1 su_pull2 gnd    sky130_fd_pr__res_high_po w=0.35 l=107
xr_su_pull2 su_pull2 su_pull  gnd    sky130_fd_pr__res_high_po w=0.35 l=107

* The A1 load diode is dragged down with the gates. Left alone it floats
* near VIN while the input pair is off, and A1 can then only pull the gates
* down. The tracking holds until node_b turns on an lvt device, so it
* outlasts the pull-down by the 100 to 150 ns that the diode nodes need.
* A switch carrying only the diode node's charge: near-minimum size.
xm_su_track a1_mirror hold gate gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tracking release on node_b, latched. The detector alone sat on its trip
* point at ss, 85 C, 1.98 V and left the switch half on. Once hold falls,
* hold_n pins it low and cuts the pull-up, so it stays released until en
* goes low, and it draws no current after start-up.
xm_ho_en  ho_pu  hold_n vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ho_pu  hold   node_b ho_pu vin sky130_fd_pr__pfet_01v8     w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ho_det hold   node_b gnd   gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Latch hold-down, minimum width: once the pull-up is cut it only holds hold
* against leakage
xm_ho_lat hold   hold_n gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch inverter, long so the power-down reset wins over it
xm_ho_ip  hold_n hold   vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ho_in  hold_n hold   gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Diode-node balance
* ------------------------------------------------------------------------------

* About 0.2 pF on node_a, so that it charges with node_b (eight units and
* R1) at enable. Without it node_a led by up to 50 mV and A1 drove the core
* past its level.
xc_bal node_a gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* The power-down switches conduct only while en is low, and then only move
* charge, so they are at minimum length: 1 um wide on the gates and amp_out,
* which carry the mirror's gate capacitance, minimum width on the detector
* nodes.
xm_pd_gate gate    en_a vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xm_pd_amp  amp_out en_a vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* The tracking latch is set to track while off, so a quick re-enable starts
* with the load diode tied to the gates
xm_pd_ctrl  ctrl   en_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pd_hold  hold   en_a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_pd_holdn hold_n en_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bgr_core
