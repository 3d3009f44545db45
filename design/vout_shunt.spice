* ------------------------------------------------------------------------------
* vout_shunt.spice    shunt that clamps VOUT above its regulation band
* ------------------------------------------------------------------------------

.subckt vout_shunt vin gnd en_a en_n fb vref ibias vout

* ------------------------------------------------------------------------------
* Threshold pair
* ------------------------------------------------------------------------------

* Half of the bias diode, 2.25 uA: enough for y to follow fb within the
* release, and the whole shunt stays under 4 uA at rest
xmt    tail  ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=2   l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Four units on fb against nine on vref put the trip at n Vt ln(9/4), about
* 24 mV on fb at -20 C and 34 mV at 85 C (3 to 4% of VOUT). The units are
* separate instances so that each draws its own mismatch. 1 by 2 um units
* load fb with 26 um2 of gate; 2 by 2 um units took 1.5 deg more of
* pm_heavy_gate and pm_engaged at tt, -20 C.
xma1   pa    fb    tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2   pa    fb    tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3   pa    fb    tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4   pa    fb    tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb5   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb6   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb8   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb9   y     vref  tail  gnd sky130_fd_pr__nfet_01v8_lvt w=1   l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror load; 1.5 by 1.5 um keeps its pole well above the crossover (2 by
* 4 um left 10 deg less margin than 1 by 1 um with the shunt at 1 mA)
xpa    pa    pa    vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb    y     pa    vin   vin sky130_fd_pr__pfet_01v8     w=1.5 l=1.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Miller capacitor
* ------------------------------------------------------------------------------

* About 0.5 pF from VOUT to y. It sets the crossover of the shunt's own loop
* at 4 to 7 MHz, and a fast rise of VOUT is coupled almost whole onto y, which
* is what turns the shunt on within a 100 ns release. 0.3 pF took 6 mV off
* the overshoot at ss, 85 C but left no margin with the shunt at 0.1 mA (ff,
* -20 C), and a 60 kohm nulling resistor in series gave a resonance near
* 20 MHz at that current.
xcm    vout  y     sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Floor on y
* ------------------------------------------------------------------------------

* At rest the pair pulls y down. xmc holds it at the gate-source voltage of
* xmr1 at the stack current, so that xmn idles near its turn-on and y has
* little to swing when the shunt must act. The stack runs from its own
* reference and not from pa: fed from pa, the floor rose with the trip, held
* y from below while the shunt conducted, and the loop resonated at 0.1 mA.

* Reference and stack current, an eighth of the bias diode (0.56 uA)
xbr    pref  ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xpref  pref  pref  vin   vin sky130_fd_pr__pfet_01v8     w=1   l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr    vcl   pref  vin   vin sky130_fd_pr__pfet_01v8     w=1   l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copy of xmc, which carries about the same current at rest
xmr2   vcl   vcl   vr1   gnd sky130_fd_pr__nfet_01v8     w=1   l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Six times xmn, so xmn idles at a sixth of the stack current (0.09 uA)
xmr1   vr1   vr1   gnd   gnd sky130_fd_pr__nfet_01v8     w=48  l=0.5 nf=24
+ ad=6.96 as=7.54 pd=54.96 ps=59.54
* Source follower onto y; off once the pair lifts y
xmc    vin   vcl   y     gnd sky130_fd_pr__nfet_01v8     w=1   l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Class-AB drive and shunt
* ------------------------------------------------------------------------------

* 8 um at 0.5 um stays near weak inversion up to the 11 uA that 5 mA of
* shunt current needs; at 2 um it left the 85 C release 10 mV higher
xmn    pd1   y     gnd   gnd sky130_fd_pr__nfet_01v8     w=8   l=0.5 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* 1:4 turn into the shunt's gate, same finger width
xpd    pd1   pd1   vin   vin sky130_fd_pr__pfet_01v8     w=2   l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo    g     pd1   vin   vin sky130_fd_pr__pfet_01v8     w=8   l=0.5 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* Dead zone of 4.5 uA, a copy of the bias diode, twelve times what xpo
* carries at rest. g stays near ground until the pair has tripped, and a
* mismatch of the idle current cannot open the shunt.
xdz    g     ibias gnd   gnd sky130_fd_pr__nfet_01v8     w=4   l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Shunt as a 1:100 mirror, so g is a low-impedance node at every current.
* 50 um at minimum length sinks 5 mA with g near 1 V at ss, 85 C. A 1:200
* shunt slowed g and made the loop ring at 0.1 mA.
xngd   g     g     gnd   gnd sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh    vout  g     gnd   gnd sky130_fd_pr__nfet_01v8     w=50  l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* ibias is pulled to ground inside error_amp, so the tail, xbr and xdz are
* off; these minimum switches park every other node at a rail

xsy    y     en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg    g     en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscl   vcl   en_n  gnd   gnd sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspa   pa    en_a  vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspr   pref  en_a  vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspd   pd1   en_a  vin   vin sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire-load estimates, y to xmn and g to the shunt's fingers
cw_y   y     gnd 5f
cw_g   g     gnd 10f

.ends vout_shunt
