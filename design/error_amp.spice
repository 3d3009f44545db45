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
* and Rz Cc the zero. Rz 15 kohm keeps pm_heavy_gate above 50 deg at -20 C and
* 1.98 V, where 17 kohm left 43 deg once the comparators' copies were enlarged.
* Cc 40 pF keeps the zero near 265 kHz for the no-load margin at low
* resistors (35 pF with 15 kohm gave 44.9 deg at ff, -20 C, 1.62 V).
xrz    out1  zc    gnd   sky130_fd_pr__res_high_po w=1 l=46
* Cc 40 pF, eight 5 pF MIM units
xcc0   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc1   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc3   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc4   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc5   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc6   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc7   zc    out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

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

* Two current comparators on the first stage. Each copies xm2's current with
* an eighth of xm3 and rectifies it against a fixed share of the tail copy.
* Once the pair is steered, the excess is mirrored into out1, which charges Cc
* through Rz, and into the sink bias, so the second stage runs class-AB for as
* long as the error lasts. The copies and thresholds are four times the area
* of the first cut at the same ratios, because at 0.75 um2 the copy's mismatch
* moved the overshoot trip point by more than its margin (seed 1 at ss, -20 C
* rose 197 mV on a release). Their extra load on pg is paid for by Rz.

* Overshoot. At balance the copy is in triode and carries what xtho sinks
* (1.03 uA at tt against 1.19 uA saturated), so it trips once xm2's current
* has fallen by about 14%.
* Copy of xm2's current, an eighth of xm3 at twice its length
xm3a   ov    pg    vin   vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* Threshold, 1.6 um at 4 um against the bias diode's 4 um at 2 um
xtho   ov    ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=1.6 l=4
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
* Rectifier and 1:1 turn to an NMOS mirror, small for a fast node at 1 uA
xpod   ov    ov    vin   vin sky130_fd_pr__pfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpom   no    ov    vin   vin sky130_fd_pr__pfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnod   no    no    gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pulls out1 down, 1:30
xnob   out1  no    gnd   gnd sky130_fd_pr__nfet_01v8     w=30 l=1 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32
* Starves the sink, so that xm7 lifts the pass gate alone; 1:4 takes more
* than the sink diode's standing current
xnoc   nsink no    gnd   gnd sky130_fd_pr__nfet_01v8     w=4  l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Undershoot. At balance the saturated copy carries 1.16 uA (tt) against the
* 1.05 uA of xthu, so this comparator idles just above its knee with 0.11 uA
* in its rectifier. A comparator that starts from cut-off is slow: a threshold
* above the copy's current let the 1 us dip from 0 mA grow from 146 to 373 mV,
* and with xthu at 1.8 um, which left 0.06 uA in the rectifier, mismatch put
* two of ten seeds at ff_rc_high under the knee, and they dipped 227 mV.
* Copy of xm2's current, an eighth of xm3 at twice its length
xm3b   un    pg    vin   vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* Threshold, 1.7 um at 4 um against the bias diode's 4 um at 2 um
xthu   un    ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=1.7 l=4
+ ad=0.493 as=0.493 pd=3.98 ps=3.98
* Rectifier and 1:1 turn to a PMOS mirror, small for a fast node at 1 uA
xnud   un    un    gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnum   pu    un    gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpud   pu    pu    vin   vin sky130_fd_pr__pfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Lifts out1, 1:20
xpub   out1  pu    vin   vin sky130_fd_pr__pfet_01v8     w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* Into the sink diode, 1:10, which the sink multiplies by 12. Four times more
* took pm_light to 40 deg at ff, 85 C.
xpuc   nsink pu    vin   vin sky130_fd_pr__pfet_01v8     w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* ------------------------------------------------------------------------------
* VOUT shunt
* ------------------------------------------------------------------------------

* The macro cannot otherwise sink current, so after a 100 ns release VOUT rose
* 460 mV while the pass gate rose through Cc. A 1:100 NMOS shunt on VOUT,
* driven class-AB from its own pair on fb and vref, conducts only once VOUT is
* 3 to 4% over its level, is off at rest and at power-down, and is armed
* only while fb is near its level, so that a wake-up cannot open it. It also ends
* the dip after a release: VOUT no longer stays high for microseconds while
* the overshoot comparator holds the pass gate near VIN. A gate clamp on a
* replica of the pass device did the same and was dropped, because it doubled
* every operating point's time in the trim and model benches.

* Threshold pair

* Half of the bias diode, 2.25 uA: enough for sy to follow fb within the
* release, and the whole shunt stays under 4 uA at rest
xmt    stail ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=2  l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Four units on fb against nine on vref put the trip at n Vt ln(9/4), about
* 24 mV on fb at -20 C and 34 mV at 85 C (3 to 4% of VOUT). The units are
* separate instances so that each draws its own mismatch. 1 by 2 um units
* load fb with 26 um2 of gate; 2 by 2 um units took 1.5 deg more of
* pm_heavy_gate and pm_engaged at tt, -20 C.
xma1   spa   inp   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2   spa   inp   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3   spa   inp   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4   spa   inp   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb5   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb6   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb8   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb9   sy    inn   stail gnd sky130_fd_pr__nfet_01v8_lvt w=1  l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror load; 1.5 by 1.5 um keeps its pole well above the crossover (2 by
* 4 um left 10 deg less margin than 1 by 1 um with the shunt at 1 mA)
xpa    spa   spa   vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb    sy    spa   vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* Miller capacitor

* About 0.5 pF from VOUT to sy. It sets the crossover of the shunt's own loop
* at 4 to 7 MHz, and a fast rise of VOUT is coupled almost whole onto sy, which
* is what turns the shunt on within a 100 ns release. 0.3 pF took 6 mV off
* the overshoot at ss, 85 C but left no margin with the shunt at 0.1 mA (ff,
* -20 C), and a 60 kohm nulling resistor in series gave a resonance near
* 20 MHz at that current. The same path couples the leap of VOUT at wake-up,
* which the arming below keeps off the shunt.
xcm    vout  sy    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Floor on sy

* At rest the pair pulls sy down. xmc holds it at the gate-source voltage of
* xmr1 at the stack current, so that xmn idles near its turn-on and sy has
* little to swing when the shunt must act. The stack runs from its own
* reference and not from spa: fed from spa, the floor rose with the trip, held
* sy from below while the shunt conducted, and the loop resonated at 0.1 mA.

* Reference and stack current, an eighth of the bias diode (0.56 uA)
xbr    spref ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xpref  spref spref vin   vin sky130_fd_pr__pfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr    svcl  spref vin   vin sky130_fd_pr__pfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copy of xmc, which carries about the same current at rest
xmr2   svcl  svcl  svr1  gnd sky130_fd_pr__nfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Six times xmn, so xmn idles at a sixth of the stack current (0.09 uA)
xmr1   svr1  svr1  gnd   gnd sky130_fd_pr__nfet_01v8     w=48 l=0.5 nf=24
+ ad=6.96 as=7.54 pd=54.96 ps=59.54
* Source follower onto sy; off once the pair lifts y
xmc    vin   svcl  sy    gnd sky130_fd_pr__nfet_01v8     w=1  l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Arming

* At wake-up VOUT leaps about 0.7 V within some 20 ns once the pass gate
* falls, and through xcm that lifted sy far above what the pair's 2.25 uA
* could hold, so the shunt drew up to 17 mA for 0.15 us. The shunt is
* therefore armed only while fb is near its level: a copy of the pair's fb
* side is compared with a fixed current, and while fb is more than 40 to
* 80 mV below vref (DC, tt, ss and ff at -20 and 85 C), xclk holds sy at
* ground. The shunt trips 29 to 41 mV above vref, and in a release fb is at
* or above its level, so the arming is not in the way.
* Copy of xpa, 1:1, so it carries the fb side's 0.69 uA at rest
xpk    ok    spa   vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* Threshold of 0.28 uA, 0.5 um at 4 um against the bias diode's 4 um at 2 um,
* under half of the copy's current at rest
xtk    ok    ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=0.5 l=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* Inverter at 1 um length, so the slow swing of ok draws little through it
xiap   nok   ok    vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xian   nok   ok    gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Holds sy under xmn's threshold against the coupled ramp and xmc together
xclk   sy    nok   gnd   gnd sky130_fd_pr__nfet_01v8     w=1   l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Class-AB drive and shunt

* 8 um at 0.5 um stays near weak inversion up to the 11 uA that 5 mA of
* shunt current needs; at 2 um it left the 85 C release 10 mV higher
xmn    spd1  sy    gnd   gnd sky130_fd_pr__nfet_01v8     w=8  l=0.5 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* 1:4 turn into the shunt's gate, same finger width
xpd    spd1  spd1  vin   vin sky130_fd_pr__pfet_01v8     w=2  l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo    sg    spd1  vin   vin sky130_fd_pr__pfet_01v8     w=8  l=0.5 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* Dead zone of 4.5 uA, a copy of the bias diode, twelve times what xpo
* carries at rest. sg stays near ground until the pair has tripped, and a
* mismatch of the idle current cannot open the shunt.
xdz    sg    ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=4  l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Shunt as a 1:100 mirror, so sg is a low-impedance node at every current.
* 50 um at minimum length sinks 5 mA with g near 1 V at ss, 85 C. A 1:200
* shunt slowed sg and made the loop ring at 0.1 mA.
xngd   sg    sg    gnd   gnd sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh    vout  sg    gnd   gnd sky130_fd_pr__nfet_01v8     w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48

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
xsov   ov    en_a  vin   vin sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xspu   pu    en_a  vin   vin sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsun   un    en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsno   no    en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* The shunt's tail, floor reference and dead zone are off with ibias, and
* these park its other nodes at a rail
xssy   sy    en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssg   sg    en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsscl  svcl  en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsspa  spa   en_a  vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsspr  spref en_a  vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsspd  spd1  en_a  vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsok   ok    en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire-load estimates, output route to the pass gate, the soft-start route
* from Css to the gates of xm2 and xm1r, sy to xmn and sg to the shunt's
* fingers
cw_out out gnd 20f
cw_ing ing gnd 20f
cw_sy  sy  gnd 5f
cw_sg  sg  gnd 10f

.ends error_amp
