# Design failures

Each entry records a failure met while designing, with its cause and the fix taken. Figures are from schematic simulations in ngspice with the kit's models. Where no run is named, the figure is from an intermediate revision that was never committed, and its run cannot be repeated from the history.

## 1 Reference

**Mirror length beyond the model range.** A PMOS mirror drawn at L = 30 um stopped ngspice with "could not find a valid modelname". The kit's pfet_01v8_lvt bins end at L = 20 um. The mirror was redrawn at W/L = 10/19 (190 um2 a device).

**Wrong pin order on the tap switches.** The first vref_trim netlist gave VREF = 1.17 V and 380 uA from the ladder. The transmission-gate devices had their pins out of the kit's drain, gate, source, bulk order. The order was corrected.

**A1 latched with the core fully on.** At tt and ff, -20 C, the DC operating point and a slow VIN ramp both settled with the mirror gates near 0.2 V, VREF at 1.54 V (tt) and 1.72 V (ff) and 21 to 38 uA in the core. A transient started in that state stayed there. A1's tail current is mirrored from the core gates, so at high core current the tail outgrew what A1's load diode could carry, and A1's output was held low. A 200 kohm resistor in series with the tail's bias leg limits the tail current. A transient started in the latched state at ff -20 C now recovers to 0.797 V, and the whole-circuit supply-rejection bench, whose operating point had found this state at tt -20 C, now regulates.

**Reference overshoot at wake-up.** VREF rose to 1.27 V for 2.8 us after en in an early revision that was not committed (wake bench at tt, schematic). The start-up leg released late and A1's load diode sat near VIN, which pulled the core further on. Smaller non-matching legs, a switch that ties A1's load diode to the gates while the start-up leg is active, and a pull-down of L = 2 um reduced it, but the whole-circuit wake bench still showed VREF peaks of 0.90 to 1.15 V at the six corner and temperature points (`signoff sim` of wake at tt, ss and ff on commit 006aabf, schematic; see section 3). Four causes remained, each found at tt in the wake bench on intermediate revisions that were not committed, from which the figures in this list come, and each was fixed in bgr_core:
- A1's tail bias diode and tail were drawn at L = 4 um and came up about 0.5 us after the start-up leg released, so A1 could only pull the gates down. They are now W/L = 2/1 and 4/1.
- The transistor pull-down ran the gates down at 7 to 20 V/us and left them 100 mV below their level when the detector let go. It is now a switch in series with about 40 kohm of res_high_po, which slows the gates as they near their level.
- The switch that ties A1's load diode to the gates opened with the pull-down, 100 to 150 ns before the diode nodes had charged. It is now held by its own detector on node_b, reset at power-down like the start-up sense node.
- node_a charged ahead of node_b (eight units and R1) by up to 50 mV, and A1 drove the core past its level. A 0.2 pF MIM capacitor on node_a balances them.

With these the reference settles without overshoot: in the CI run on commit 1762ce2 (schematic) the wake bench's VREF peak equals its final level at every corner point, 0.7985 V at tt, 85 C. The resistive pull-down makes the reference rise more slowly, so wake-up got longer: 3.36 us at tt, 85 C and 4.31 us at worst (ss, 85 C) in that run, against 2.81 and 4.02 us with the earlier core (`signoff sim` of wake at tt, ss and ff on commit b9a64f0, schematic).

**Tracking release sat on its trip point.** The detector that releases A1's load diode from the mirror gates compared node_b with a long PMOS whose strength rises with VIN. At ss, 85 C, 1.98 V it tripped at about the level where node_b settles, so over mismatch the hold node settled anywhere from 0.33 to 1.65 V and the switch stayed partly on. VREF then moved with VIN by -1.74% to +0.93% from 1.62 to 1.98 V (`signoff sim` of bgr_line at ss, 85 C, 20 seeds, with the circuits of commit 38bbcb8). The release is now a latch: once node_b trips it, hold is pinned low and its pull-up cut until en goes low, and power-down sets it back to track. The same run on commit 4ec9171 gives +0.07% to +0.12%, with hold below 2 uV in every seed. The project row bgr_line_mismatch keeps this case.

**Start-up leg let go early at fast transistors with slow passives.** At ff transistors with high resistors and capacitors, -20 C, 1.62 V, wake-up took 4.93 us, and 4.70 to 6.70 us over 20 seeds (`signoff sim` of wake at that crossing on commit 38bbcb8). In the block's own start-up waveform the detector released at about 56% of the core current, node_a then lagged node_b behind its balance capacitor, A1 turned the core partly off again and the reference stalled near half its level before A1 slowly pulled it in. The sense string was a narrow res_high_po that does not follow R3's unit. The detector now watches r3_top, the output leg's current in R3 main itself, which sits near 0.76 V at full current at every resistor corner, so the replica leg and its string are gone. A1 was also made faster (below). On commit 8261fdd the reference settles in 1.50 us at that crossing (bench bgr_wake). The crossing is kept as the project corner ff_rc_high, at which every row without its own corners runs.

**Reference slow to settle, and a faster A1 that lost its margin.** A1 slews the mirror gates with a 2 uA tail, and the gates carried about 5 pF. The mirror was halved to 93 um2 a leg. A first trial also doubled A1's tail and halved its load's length, and bgr_stability fell to 42.0 deg at ss, -20 C (`signoff sim` of bgr_loop on an uncommitted revision), because A1's load pole sat near 1.5 MHz. The tail was kept, and the load was cut to a quarter of its area at the same current density, which moves that pole near 4 MHz. bgr_stability is then 59.9 deg at worst (ss, -20 C) with the crossover at 0.6 to 1.0 MHz (`signoff sim` of bgr_loop at every corner on commit 4ec9171). The untrimmed spread stays inside the trim's reach: -1.71% to +1.03% over 20 seeds at tt, 0.68% one sigma (`signoff sim` of trim at tt on the circuits of commit 4ec9171).

**Reference overshoot at high VIN.** With the faster A1 and the 40 kohm pull-down, VREF peaked at 1.14 to 1.19 V at 1.98 V in the block's start-up from en, because the gates start higher there and fall faster while r3_top lags the core current by the charging of R3 and the ladder. A wider detector NMOS trips earlier (near 60% of the level) and the pull-down is now about 200 kohm. On commit 8261fdd the peak is at most 0.75% over the settled level (ss, 85 C, 1.98 V) and settling takes at most 1.50 us at every corner, both temperature ends and both supply ends (bench bgr_wake, rows bgr_wake and bgr_wake_peak). The first cut's core gave 0.69 to 1.57 us with a peak of 4.5% at ss, -20 C, 1.98 V on the same bench.

**Start-up bench presets did not start dead.** The bench set .ic on the three diode nodes only, so the operating point biased the rest of the core on, and the preset run began with VREF at 0.500 V (tt, 85 C, the bench of commit 38bbcb8 with a measure added at t = 0). The dead starts now preset every node of the state that a brown-out leaves (gates and A1's load at VIN, detector and latch released, diode nodes at 0, 0.3 or 0.55 V), and the run fails if VREF begins above 0.1 V. They begin at 0.9 mV. A brown-out to 0.5 V for 10 us with en high was added. Every start settles at 0.7983 V at tt, 85 C on commit 4ec9171.

**A1 loop bench accepted a latched core.** bgr_loop checked VREF only against a lower bound, and from an operating point apart from its AC runs, so the latched state near 1.6 V would have passed. Each AC run now follows its own operating point, and VREF must lie within 0.7 to 0.9 V at both.

**Reference overshoot again on the extracted core.** The whole-circuit sign-off on the extracted core (`signoff run signoff/prompt_rail.toml` on commit a929b28) gave a reference peak of 3.48% at ss, -20 C, 1.98 V, against 0.75% on the schematic. The drawn wiring loads r3_top and the gates more than the estimates did, so the detector's lag grew. The pull-down went from 200 to 300 kohm, drawn as three segments. On the extracted core the peak is then at most 0.50% and settling at most 1.53 us (`signoff sim` of bgr_wake at every corner, both temperature and supply ends, commit b685f0e).

**Line sensitivity of the output leg.** The CI run of commit 2801e92 on a fresh clone failed bgr_line_mismatch with 0.207% at ss, 85 C (seed 13). The A1 loop holds the core legs' currents, so VIN reaches VREF through the difference in channel-length modulation between the output leg, whose drain sits at 0.83 V, and the core legs at 0.59 V. The extracted core read 0.173% at ss, 85 C without mismatch where the schematic read 0.096%, because the layout draws each leg as two 3.5 um halves, which fall in another model bin than one 7 um device. The schematic now lists the halves. Three changes were tried, each by `signoff sim` of bgr_line at ss, 85 C over 20 seeds and of trim at tt over 20 seeds, on uncommitted trees:

| Change | line_pct over seeds | Untrimmed error, one sigma |
|---|---|---|
| Output leg at W/L 5/19 a half, core legs 3.5/13.3 | 0.053 to 0.102% | 1.20% |
| Every leg at 5/19 a half | 0.127 to 0.174% | 1.04% |
| Core legs' drains raised through 33 kohm | 0.073 to 0.123% | 0.86% |

The longer devices fall in a bin with larger mismatch, so the third was taken (commit b685f0e). More resistance overcorrects at -20 C, where the core legs near triode at 1.62 V (-0.25% at ff, -20 C with 38 kohm).

**Resistor model of the extracted core.** Magic extracts the core's units as sky130_fd_pr__res_high_po_1p41 and _0p35, the kit's width-specific models, where the schematic names the generic res_high_po with w and l. The two differ in sheet and contact resistance and in temperature coefficient. The drawn core still meets bgr_level and bgr_slope at every corner, and every whole-circuit row runs on the extracted core, so no figure of the signed-off results depends on the generic model.

**Resistance extraction failed beside the PNP array.** With the PNP array in the band of the NMOS row, Magic's resistance extraction changed the circuit (three PNPs in the layout against two after merging, and one more net): one collector became a node with no resistor. The array was moved into a band of its own above the PMOS row, and "rc" extraction then matched.

## 2 Regulator loop

**No-load phase margin of 34 deg.** With Rz = 15 kohm and Cc = 20 pF the nulling zero sat too high, partly because 1/gm of the second stage subtracts from Rz. A wider second stage, Rz of about 20 kohm and Cc = 25 pF brought it above 50 deg at every corner.

**Heavy-load phase margin of 29 deg at 44 MHz.** With Rz = 30 kohm the pole of Rz against the first-stage output capacitance came down near 100 MHz. Rz went back to about 20 kohm.

**Wake-up overshoot to VIN with a standard-Vt second stage.** Cc starts discharged, so at enable the pass gate fell to the second stage's own equilibrium (VIN - 1.16 V) and VOUT rose to 1.35 to 1.96 V. A low-Vt mirror and second stage with a level-shift resistor in the mirror diode brought the peak to 1.27 V with a reference ramped by the bench.

**Mixed threshold flavours in the first stage.** A low-Vt second stage driven from a standard-Vt mirror left the first stage 0.68 V out of balance and VOUT 10 mV low. That combination was rejected.

**Soft-start capacitor without effect.** A 2 pF capacitor on the sink bias did not change the wake peak and was removed.

**Heavy-load margin resting on an unloaded gate.** The soft start's 175 kohm Rg fed the gate of the reference-side input with nothing on that node but the resistor's own end. In `signoff sim` of loop at tt, -20 C, 1.98 V on commit d77e360 (schematic), pm_heavy was 65.1 deg, 61.9 deg with 50 fF added on the gate and 53.4 deg with 200 fF, and the crossover rose from 26.7 to 37.4 MHz, because a floating gate halves the pair's transconductance above the Rg corner. Rg was removed and Css now sits on the gate, with a 20 fF wire-load estimate for its route. Rz and Cc were then set with the gate held: Rz 17 kohm, because Rz sets the 10 mA crossover above the zero, and Cc 30 pF, so that gm1 / Cc stays at 5e6 per second and the zero stays near 310 kHz. Rz 13 kohm with 30 pF left 36.6 deg at no load, and 16.5 kohm with 35 pF took the overshoot to 214 mV at ss, 85 C. The loop bench has a fourth case, 10 mA with 100 pF on the gate, judged by the project row pm_heavy_gate. On commit d77e360 that case gives 44.0 deg at tt, -20 C. On the tree of commit 7f2aa82 it gives 55.7 deg and pm_heavy 60.5 deg there, and with the 360 um pass device of commit d84a358 50.1 and 55.2 deg (`signoff sim` of loop at tt, ss and ff, schematic).

**Soft start slowing the reference.** Css (2.4 pF) charged through the tap's 175 kohm, so the wake bench's t_vref_us measured the soft start and not the core: without the soft start, t_vref_us fell from 2.96 to 1.15 us at tt, -20 C. The soft start was kept at 0.6 pF on the gate. The table below compares the three choices, each with Rz 17 kohm and Cc 30 pF and the 320 um pass device (`signoff sim` of wake, wake_light, rewake, loop and noise at tt, ss and ff on the uncommitted tree before commit 7f2aa82, schematic). Noise is at tt and 1 mA.

| Soft start | Worst wake-up | Worst wake_light | Highest peak | Noise to 100 kHz | Noise to 10 MHz |
|---|---|---|---|---|---|
| 2.4 pF on the gate | 4.45 us (ss, 85 C) | 3.76 us | 1.199 V | 242 uV | 447 uV |
| 0.6 pF on the gate | 3.33 us (ss, 85 C) | 3.04 us | 1.241 V | 246 uV | 602 uV |
| none | 3.09 us (ss, 85 C) | 2.87 us | 1.250 V | 246 uV | 711 uV |

The 0.6 pF choice meets a wake-up of 3.75 us at every corner with 19 mV of margin to wake_light_peak, where no soft start leaves 10 mV. Removing Rg took out the largest contributor (219 uV to 10 MHz). Below 100 kHz the noise is the reference's own (A1's input pair 112 uV each, Q1 108 uV, with 0.6 pF). Above it, the reference's noise passes the smaller filter (A1's input pair 267 and 256 uV, its load diode 185 uV) and also reaches VOUT through ibias, the error amplifier's sink replica and the 27 uA sink (mn6b 111 uV), which no input filter removes. Filtering that bias line is left open.

**Pass device sized at the wrong corner.** The sizing sweep had been read at ss 85 C, where 320 um drove 12.79 mA. At ss -20 C the same device drives 9.40 mA, and in the wake bench at ss, -20 C, 1.62 V and 10 mA its gate settled at 0.170 V, with the sink at that drain voltage (`signoff sim` of wake on commit d77e360, schematic). The sweep was rerun at ss -20 C. 400 um (11.75 mA) took pm_heavy to 50.3 deg and the gate case to 45.0 deg at tt, -20 C, so 360 um (10.58 mA, 0.63 nA leakage at ff 85 C) was taken. Its gate settles at 0.200 V at that condition, and the project row pass_gate_headroom holds it at 0.18 V or more (`signoff sim` of wake at tt, ss and ff on the tree of commit d84a358, schematic).

**Supply rejection at ss, 85 C.** The psrr bench gave 37.5 dB at 10 mA (`signoff sim` of psrr at tt, ss and ff on commit d77e360, schematic). A throw-away bench with the same blocks put the supply ripple on one part at a time, at ss, 85 C and 10 kHz, on the uncommitted tree before commit d84a358 (Rz 16 kohm, 360 um pass device). The reference is the largest part.

| Ripple on | VOUT at 0.1 mA | VOUT at 10 mA |
|---|---|---|
| bgr_core and vref_trim, with en_a following VIN | -41.1 dB | -41.1 dB |
| error_amp and pass_device, with en_a following VIN | -52.0 dB | -43.7 dB |
| everything | -39.5 dB | -37.5 dB |

VREF moves by -44.7 dB, and by -54.8 dB when the reference's en_a is held quiet, so the power-down switches on the reference's mirror gates and A1 output carry most of it. The two parts add about 60 deg apart, so even a perfect loop would leave the reference's -41.1 dB. Three attempts were made on the loop side:
1. Cc back to 25 pF, for more loop gain at 10 kHz: loop part -45.1 dB, total 37.96 dB.
2. Pass device at 480 um: loop part -46.2 dB, total 38.32 dB.
3. Both together: loop part -47.6 dB, total 38.66 dB.

None reaches 40 dB. A Cc of 25 pF also costs pm_noload (42.4 deg at ff, 85 C with Rz 16.5 kohm), and a wider pass device costs pm_heavy (50.3 deg at 400 um). A low-pass on VREF below 10 kHz would hold wake-up for tens of microseconds. The row stays unmet at 37.5 dB (ss, 85 C) until the reference's supply rejection improves. With the extracted core and the project corner, the CI run of commit b685f0e on a fresh clone gives 35.0 dB at ff_rc_high, 85 C, and the crossings give 33.1 dB at ff, 85 C, 1.62 V. The path at those two conditions was not analysed.

## 3 Whole circuit

**Light-load peak on the extracted core.** With the 0.6 pF soft start and the faster reference, wake_light_peak reached 1.2656 V at ff, 85 C against 1.26 V (`signoff run signoff/prompt_rail.toml` on commit a929b28). Css went to 0.8 pF, which gave 1.2496 V there with wake-up at most 3.55 us at ss and at the crossing ff_rc_high (`signoff sim` of wake_light and wake on an uncommitted tree before commit 66e3ef3).

**Light-load wake-up overshoot.** A case from a second reading of the plan predicted that at light load VOUT overshoots at wake-up and only the divider discharges it. The bench wake_light confirmed it at every corner: VOUT peaked at 1.37 to 1.70 V and entered its 2% band for the last time 5.49 to 6.87 us after en (`signoff sim` of wake_light at tt, ss and ff on commit 006aabf, schematic). The reference's own overshoot drives most of it (VREF peaks of 0.90 to 1.15 V, the highest at ff, -20 C, in `signoff sim` of wake at tt, ss and ff on the same commit), and the error amplifier's first stage then winds up on Cc, so VOUT falls as low as 0.95 V (ff, -20 C) before it settles (the same wake_light runs re-run in ngspice with the minimum after 3 us measured). At 10 mA the load removes the overshoot within tens of nanoseconds, which is why the wake bench alone did not show it.

The fix was taken in two parts. First, a soft start on the error amplifier's reference input: a 40 kohm res_high_po in series, a 35 x 35 um MIM capacitor to ground that a switch on en_n discharges while the macro is off, and 175 kohm (Rg) from the capacitor to the input pair's gate. With the gate tied straight to the capacitor, the heavy-load phase margin fell to 45.7 deg at tt, -20 C (a trial `signoff sim` of loop at tt on the tree of commit 1762ce2 with Rg removed); Rg restores 68.1 deg. The soft start alone met both rows at every corner (`signoff sim` of wake and wake_light at tt, ss and ff on commit b9a64f0, schematic: last entry at most 3.43 us, peak at most 1.223 V, wake-up at most 4.02 us). Second, the reference-overshoot fix of section 1 removed the cause. In the CI run on commit 1762ce2 (schematic), the rows wake_light and wake_light_peak were met at every corner point: last entry at most 3.84 us (ss, -20 C) and peak at most 1.1985 V (ss, 85 C).

With the cause removed, the soft start may no longer be needed, and it costs wake-up time. A trial with bgr_core of commit 1762ce2 and the error amplifier without soft start (that of commit 006aabf; `signoff sim` of wake, wake_light, rewake and loop at tt, ss and ff, schematic) met every one of those rows: wake-up at most 2.76 us, re-wake at most 2.20 us, last entry at most 2.61 us, but peak up to 1.236 V and pm_heavy down to 51.6 deg at tt, -20 C. The soft start stays until that trade is decided; it is an open design choice, not a failing row.

**Wake-up stretch row of 2 us.** Three attempts were recorded, each by `signoff sim` of wake at tt, ss, ff and ff_rc_high at both temperature ends, schematic or extracted as named:
1. The reference reworked (section 1), with the 0.6 pF soft start: 3.32 us worst at ff_rc_high, 85 C (`signoff run signoff/prompt_rail.toml` on commit a929b28, extracted core).
2. No soft start, with the first-cut reference: 3.09 us worst at ss, 85 C (uncommitted tree before commit 7f2aa82, schematic).
3. No soft start, with the reworked reference: 3.47 us worst at ff_rc_high, 85 C and 3.34 us at ss, 85 C (tree of commit 2fd47c0 with Css cut to 2 by 2 um, extracted core).

In the third, the reference settles in 1.4 us and the pass gate takes another 0.7 to 1 us (t_gate_us 2.1 to 2.4 us), because the first stage's 18 uA tail slews it through Cc (30 pF) at about 0.6 V/us. A 2 us wake-up needs a slew boost or a precharge of the pass gate, which was not tried. The row stays unmet and listed.

**Sign-off of several benches at once failed on the logic netlist.** signoff's multi-bench run could not find rail_ctrl's cells until rail_ctrl's cell entry in the configuration named the generated netlist build/rail_ctrl/rail_ctrl.spice as its schematic. `make netlist` writes it before any run.

**Open enable.** The macro had nothing on en, so with en undriven at power-up rail_ctrl's outputs were unknown: 2 of 34 bits in the RTL and all 34 on the gate netlist, in the reset test on commit fc1fb69. On silicon an open en can float to any level and turn the regulator on. The reset test only reported the case. en now has a weak pull-down in prompt_rail, ten res_high_po units of 0.35 by 100 um in series (about 1 Mohm). It takes 2.28 uA from the en driver at ff with low resistors, -20 C, 1.98 V, and 1.79 uA at tt, 27 C (`signoff sim` of a throw-away operating-point deck on the circuits of commit b0aa24b, core extracted), and it sinks 82 nA or more at en = 0.1 V at 85 C (a sweep of the pull-down alone on an uncommitted tree). The trim pins get none, because rail_ctrl gates every sel with en, and with en high the code must be driven anyway. A pull-down on trim would also draw about 2 uA from the trim driver for each high bit while the macro is off. Note that an open trim pin still costs current: with trim0 held at 0.99 V and en low, a copy of the pd deck read 12.1 uA at ff, 85 C, 1.98 V (`signoff sim` on the circuits of commit b0aa24b, core extracted), against 0.0069 uA with every pin driven (CI run of commit 6dfcf8c), so the trim pins must be driven while the macro is powered.

The first choice was four nfet_01v8 of 0.5 by 20 um in series with their gates at vin, for the same current in less area. In the bench en_float (VIN ramped from 0 V in 10 us, en open) it let en rise to 0.87 V at tt, -20 C, when VIN reached 0.83 V, and en_a went high for a moment (`signoff sim` of en_float at tt on an uncommitted tree, core extracted). Below the stack's threshold the input capacitance of rail_ctrl holds en near 0.57 VIN, and when the channels form they draw their charge from en. The resistor holds en at 1.6 mV or less at every corner (CI run of commit 6dfcf8c, core extracted) and at 1.9 mV or less at the crossings (`signoff sim` on the tree of that commit).

The reset test now models the pull-down with a pulldown on its en net, and counts unknown outputs with every input undriven at power-up and after en and trim are released. Without the pulldown it counts 396 unknown bits. The bench en_float is judged by two project rows, VOUT at most 0.1 V after the ramp (en_float) and en at most 0.1 V throughout (en_float_pin).

## 4 Model

**VOUT off by 1.9 mV from a short PNP fit.** The first model bench fitted the PNP unit at 1, 2 and 4 uA only, while each Q2 unit runs near 0.25 uA. The fitted VBE was off by a fraction of a millivolt there, and since the core equation works on the 54 mV difference of the two VBE, the model's VOUT sat 1.7 to 1.9 mV above the transistors at every code (a development run of benches/model.py at tt, -20 C on an uncommitted tree before commit fc1fb69, core extracted). The unit now runs at six currents from 0.125 to 4 uA, which span a Q2 unit and twice Q1, and the difference fell to 0.39 mV at that condition.

**Mismatch run of 10 minutes.** The first mismatch run put 20 copies of the core and loop in one deck, so that each drew its own mismatch. Its operating point needed dynamic gmin stepping and took 10.5 minutes. The run now holds one copy and draws it again with ngspice's setseed and mc_source, about 1.3 s a draw. mc_source re-reads the deck, and the corner header's own seed option reset every draw to the same one, so the bench writes its mismatch header without that option.

**Noise estimate 20% high.** The reference's noise was first taken at vref loaded by a bare gate, and the estimate over 10 Hz to 10 MHz came to 718 uV rms against 597 uV from the whole regulator at tt (`signoff sim` of noise at tt on commit 4834aca, core extracted). The error amplifier's input is a 120 um res_high_po in front of the soft-start capacitor, which loads the tap at high frequency about as much as the tap's own resistance. The reference run now has the loop in place as its load, and the estimate came to 601 uV (development runs of benches/model.py at tt, 27 C on an uncommitted tree before commit afe0551, core extracted).

**Extracted nets lost their names under a layout fault.** The planted fault that opens the Q2 emitter loop made LVS fail, and the extraction then named the diode nodes net_..., so the model bench could not read node_a and stopped instead of being judged. The layout now labels node_a, node_b and node_q2 in the top cell, and the fault is caught by model_agreement: 44.0 mV in `signoff sim` of model at tt, 85 C on a throw-away copy of the tree before commit afe0551 with the labels and the patch applied, and 44.1 mV at ff_rc_high, 85 C in the CI run of commit 6dfcf8c (core extracted from the faulted layout in both).

## 5 Fast gate driver

Figures in this section are from `signoff sim` with bgr_core extracted, on uncommitted trees between commits 2eeb39d and 3e0d719 or after 3e0d719, at tt, 27 C unless a corner is named. The benches were step_light and step_fast and two development decks with the same steps. Before any driver, a 0 to 10 mA step with 1 us edges dipped 374 mV at tt, the release overshot 252 mV, and a 0.1 to 10 mA step with a 100 ns edge took VOUT below 0 V.

**The Miller stage sets the slew.** Cc and Rz tie the pass gate to out1, so a current injected at the gate comes back through xm7, and the gate moves by about that current over gm7. To move the gate at a rate S, out1 must deliver Cc S through Rz and the stage on the gate side must carry Cc S as well: 15 uA each for a 1 us edge, about 150 uA each for a 100 ns edge, against a first stage of 18 uA and a sink of 27 uA. A driver therefore has to reach both out1 and the second stage. Three topologies were tried.

**Attempt 1, detectors on the pass gate.** VOUT was coupled through 1 pF onto the gates of a PMOS that fed the sink diode and an NMOS whose 1:20 mirror pulled the gate up. The 1 us dip from 0 mA fell to 165 mV, but the release still overshot 232 mV and the 100 ns step dipped 297 mV. With 1:20 mirrors at L = 0.15 um, drain-induced barrier lowering made one mirror 1:66 and the quiescent current 137.6 uA. At L = 0.5 um, with the mirrors' idle currents replacing part of the class-A sink, the loop oscillated at about 7 MHz after a 0 to 10 mA step with a 100 ns edge. With small idle currents and the 27 uA sink kept, it was stable, and the 100 ns dip was 419 to 509 mV.

**Attempt 2, detectors on out1 and the sink diode.** The same coupled detectors drove out1 both ways and the sink diode on an undershoot. This version was committed as 3e0d719 and passed CI on a fresh clone with every row met before still met, and with the step rows missed at 234.5 mV (1 us dip), 321.9 mV (1 us release) and 376 to 670 mV (100 ns). A detector coupled to VOUT cannot tell the rise of VOUT at wake-up from a release: with the overshoot detector's coupling at 1 us, wake-up took 4.58 to 4.76 us at tt and 6.09 us at ff_rc_high, 85 C, and at 0.15 us it was too short to act on a 1 us release. Detectors of twice the width moved VOUT by -5 mV, because their idle currents into out1 no longer cancelled. Holding the overshoot detector off for the first 3 us after en let VOUT reach 1.449 V at wake-up with no load (ff, -20 C). Without the overshoot detector the light-load wake-up peak reached 1.466 V (ss, -20 C).

**Attempt 3, comparators on the first stage.** The driver kept copies xm2's current and compares it with fixed shares of the tail, so it acts on the error that the loop sees and stays off through a normal wake-up. Its first cut, a high-gain comparator node with 1:12 drive of the sink, oscillated at about 28 MHz after a 1 us step. Current-mode rectifiers with limited mirrors replaced it. Copies of a quarter of xm3 cost 5 deg of pm_heavy_gate, so they are an eighth. A shunt on VOUT driven by the overshoot comparator, and four times the undershoot drive into the sink, each took pm_light to 40 deg at ff, 85 C. With every comparator held off by a small pull-down, or with the undershoot threshold above the copy's standing current, the 1 us dip from 0 mA grew to 284 and 373 mV at ss, 85 C, because a comparator that starts from deep cut-off is slow. The kept sizes leave the undershoot comparator at its knee at balance, which lifts VOUT by about 7 mV before trim and lowers pm_light from 73.5 to 54.9 deg at ff, 85 C.

**No-load margin at a crossing.** The kept driver with Cc at 30 pF passed CI on a fresh clone (commit b06e71a), but its run at the crossings gave pm_noload 42.8 deg with slow transistors and low resistors and capacitors at 85 C and 1.62 V, where the design without the driver gave 46.3 deg (`signoff sim` of loop at that point on both trees). The undershoot comparator at its knee adds gain to the light-load loop. Thresholds of 1.8 and 1.9 uA restored 46.3 deg but let the 1 us dip from 0 mA reach 251 and 278 mV at ss, 85 C. Cc went to 35 pF instead, which gives 45.9 deg there and keeps the step rows (146 mV dip, 168 mV rise at worst over the four corners).

**Engaged margin at another crossing.** The crossing runs of commit 001ef8f gave pm_engaged 43.9 deg with fast transistors and high resistors and capacitors at -20 C and 1.98 V (`signoff sim` of loop), where pm_heavy_gate is 46.3 deg. The two crossings pull Rz and Cc opposite ways, as the table shows (`signoff sim` of loop at both points on uncommitted trees).

| Change | pm_engaged, fast, high passives, -20 C, 1.98 V | pm_noload, slow, low passives, 85 C, 1.62 V |
|---|---|---|
| as kept (Rz 17 kohm, Cc 35 pF) | 43.9 deg | 45.9 deg |
| out1 drive 1:15 | 42.0 deg | |
| sink drive 1:5 | 42.4 deg | |
| Rz 15 kohm | 47.9 deg | 40.7 deg |
| Rz 15 kohm, Cc 40 pF | 48.0 deg | 43.3 deg |

The design stays as kept, and the crossing is listed in signoff/pending.

**Pass device flavour.** The pass device sweep was repeated with the standard and low-Vt PMOS (copies of benches/pass_sweep.sp with the device name changed, `signoff sim` at ss and ff on the tree of commit 67dd188). pfet_01v8 of 240 um at 0.15 um drives 10.69 mA at ss, -20 C with a third less gate area than the 360 um hvt device, and leaks 0.65 uA at ff, 85 C, 1.98 V, most of the pass device's 0.8 uA share of the power-down row. At 0.18 um it needs the hvt device's gate area for the same drive. pfet_01v8_lvt leaks 18 uA at 0.35 um and 2.8 uA at 0.5 um. The gate's own charge is small next to what Cc needs during a step, so the hvt device was kept and the standard-Vt one was not simulated in the regulator.

**What is left.** The 100 ns rows need the pass current to follow the load within about 5 ns, and the comparators act only once the first stage has seen the error and the copies' microamp nodes have moved. In the CI run of commit 001ef8f the 100 ns dip from 0.1 mA reaches 316.6 mV (ss, 85 C) and the release 446.9 mV (tt, 85 C), and VOUT is back within 2% 2.09 us after the end of a rising 100 ns edge (ss, 85 C), against 2 us. The same figure was 2.14 us with the second topology and 1.78 us with the kept driver at Cc 30 pF (`signoff sim` of step_fast at every corner on uncommitted trees with the drivers of commits 3e0d719 and b06e71a), and the larger Cc costs it. After a release the overshoot comparator leaves the pass gate near VIN, so once the divider has brought VOUT back, the loop must pull the gate down from there and VOUT dips below its band (to 1.014 V at tt, -20 C after a 100 ns release and 1.151 V after a 1 us one, in `make plots` on commit 27d470b). Not tried: a sink on VOUT that conducts only above the band without loading the light-load loop, a load-current replica feeding the second stage, and a smaller Cc with another way to hold pm_noload.

**Stretch rows with the driver.** Each attempt below was `signoff sim` of the named benches at tt, ss, ff and ff_rc_high, both temperature ends, on the tree of the kept driver with Cc at 30 pF (commit b06e71a), bgr_core extracted. With Cc at 35 pF the CI run of commit 001ef8f gave 3.85 us and 32.5 dB.

| Stretch row | Attempt | Worst figure | Other rows |
|---|---|---|---|
| wake-up within 2 us | the kept driver, Css 0.8 pF | 3.50 us (ss, 85 C) | as kept |
| wake-up within 2 us | Css 0.4 pF | 3.32 us (ss, 85 C) | output noise 808 uV (ff, 85 C) |
| wake-up within 2 us | no soft start (Css 2 by 2 um) | 3.20 us (ss, 85 C) | output noise 909 uV (ff, 85 C) |
| 40 dB at 10 kHz | the kept driver | 32.7 dB (ff_rc_high, 85 C) | as kept |
| 40 dB at 10 kHz | Cc 25 pF | 32.8 dB (ff_rc_high, 85 C) | pm_noload 51.8 deg |
| 40 dB at 10 kHz | pass device 480 um | 33.0 dB (ff_rc_high, 85 C) | pm_heavy_gate 35.3 deg, missed |

With the driver the light-load wake-up peak no longer limits the soft start (1.207 V at worst without Css), but the wake-up at ss, 85 C is still set by the reference and the pass gate's fall from VIN, and the supply rejection by the reference's own path (section 2). Neither stretch row is in reach of the regulator loop, and the soft start stays at 0.8 pF for its noise.

## 6 Shunt on VOUT

The shunt was first drawn as a block of its own and is now a section of error_amp, where its nodes carry the prefix s (the drive node y below is sy there, and g is sg). Figures in this section are from a development deck that copies the whole circuit of step_fast (bgr_core extracted, the other blocks schematic) with one 10 to 0 mA release in 100 ns after 7 us at 10 mA, run by hand at tt, 85 C unless a corner is named, and from loop decks with a DC current forced into VOUT at no load, all on uncommitted trees after commit b2ed380. In that deck the release overshot 439.7 mV without a shunt. An ideal shunt of 10, 30 and 100 mS above 1.247 V gave 239, 157 and 95 mV, with at most 2.0, 3.4 and 5.2 mA in it, so the shunt has to reach a few milliamps within about 50 ns of the trip.

**No floor on the drive node.** The first cut already had the kept structure (pair with a 1:2 threshold, Miller capacitor of 0.3 pF onto the output y, NMOS stage, 1:4 PMOS turn, 1:100 shunt mirror). The release overshot 239.4 mV. At rest the pair pulled y to 0.33 V, and y took 70 ns to climb the 0.3 V to the turn-on of xmn before the shunt conducted.

**Floor fed from the pair.** A source follower held y at the gate-source voltage of a copy of xmn, fed from the pair's mirror node. The overshoot fell to 148 mV, and to 106 mV with a wider xmn and a true 1:4 turn, but the floor rose from 1.20 to 1.30 V as the pair tripped and held y from below, and the shunt loop resonated near 18 MHz with 0.1 mA in the shunt: -21.8 deg of margin at ff, -20 C. With a dead zone of only three times the idle current, the shunt also took 0.1 mA at 1.2225 V, 1.45% over the level, because the floor's current, and so y, follows the pair's current at rest. The floor now has its own reference and the dead zone is twelve times the idle current.

**Nulling resistor.** 60 kohm in series with the Miller capacitor raised the margin at 1 and 5 mA to 78 to 102 deg, but the zero lifted the loop gain through the resonance at 0.1 mA, which stayed at -21 deg (ff, -20 C), and at -44 deg once the floor had its own reference. The resistor was dropped.

**Miller capacitor of 0.3 pF.** With the kept floor and drive, 0.3 pF gave 184.5 mV at ss, 85 C, 6 mV under 0.5 pF, but left 9 deg (ff, 85 C) and -43 deg (ff, -20 C) of margin with the shunt at 0.1 mA. 0.8 pF gave 71 to 76 deg at every current at ff, -20 C and 184.9 mV at tt, 85 C. 0.5 pF is kept.

**Larger shunt and more drive.** A 1:200 shunt (100 um) slowed its gate node, overshot 220.5 mV at ss, 85 C and left -85 deg at 0.1 mA (ff, -20 C). A 1:8 turn with a 9 uA dead zone overshot 183.8 mV at ss, 85 C, 7 mV under the kept 1:4, but left -35 deg at 0.1 mA. A 30 kohm source resistor on the 1:4 turn's diode made it super-linear and left -46 deg. Each raises the shunt's gain at small currents faster than its gate node speeds up.

**Threshold against speed.** A 1:2 pair with xmn idling at a sixth of the floor current overshot 187.5 mV at ss, 85 C, but clamped at 1.2328 V with 0.1 mA (ff, -20 C), 2.3% over the level, because the threshold is proportional to absolute temperature. The kept 4:9 pair trips at 3.1% (ff, -20 C) and overshoots 193 mV at ss, 85 C in the development deck. Pair units of 2 by 2 um took 1.5 deg more of pm_heavy_gate and pm_engaged from the main loop at tt, -20 C through the load on fb; the kept units are 1 by 2 um.

**Kept shunt.** `signoff sim` of step_fast at tt, ss, ff and ff_rc_high, both temperature ends, on commit 9290534 (the amplifier as it was before section 7) gave 96.3 to 192.7 mV for the 100 ns releases (worst at ss, 85 C, 404.6 mV before the shunt), and the lowest VOUT after a release rose from 1.010 to 1.193 V at worst. The 100 ns dips grew by up to 14 mV (463.7 mV from 0 mA at ss, 85 C), because the pair's gates load fb. The shunt holds VOUT at 3 to 5% over its level until the pass gate has turned off, so the 1 us releases now take up to 4.96 us (ff_rc_high, 85 C) to re-enter the 2% band, against 3.31 us before.

**On at wake-up.** At the end of the release-path work the shunt's drain current was saved through a wake-up (`signoff sim` of wake_light at tt, ss, ff and ff_rc_high, both temperature ends, bgr_core extracted and the other blocks as schematics, on a copy of the tree of commit cf1ade0 with a sense source in series with the shunt; the CI run of 0629598 gave the same figures within 0.2% from the shunt device's own drain current): at every point it turned on for about 0.15 us, 0.6 to 0.8 us after en, while VOUT ramped through about 0.8 V, with 1.2 mA at tt, -20 C and up to 17.0 mA and 1.5 nC at ff, 85 C; settled, it carried 2.6 nA at most. The ramp of VOUT couples through the 0.5 pF from VOUT to the drive node sy, the path that makes the shunt fast on a release: with that capacitor removed from the same run at ff, 85 C, the shunt's peak was 1.3 uA. Every locked and project row of the wake-up was met all the same, so the fault showed in no row until the rows shunt_wake, shunt_rest and shunt_rest_mismatch were added; shunt_wake stands in signoff/pending. A fix has to keep sy from following VOUT until the loop is up, without slowing the release. Two attempts on copies of the tree of commit c707593 (`signoff sim` of wake_light at tt and ff, 85 C, and of step_fast at ss and ff, 85 C, bgr_core extracted), neither kept: an NMOS from sy to ground gated by the undershoot comparator's node un, which is high while VOUT is far below its level, 0.42 by 1 um, took the peak at ff, 85 C only from 17.0 to 15.4 mA and the 100 ns rise to 0 mA from 189.2 to 191.9 mV; at 4 by 0.5 um the shunt stayed off at tt, 85 C (0.9 nA) but still reached 3.1 mA at ff, 85 C, and the 100 ns rises grew to 210.7 and 211.5 mV, over their 200 mV rows, probably because the comparator, engaged by the dip before each release, still holds sy down when the release comes (not checked).

**Armed only near its level (kept, third attempt).** At wake-up VOUT does not ramp so much as leap: once the sink turns on, the pass gate falls from VIN and VOUT rises from 0 to about 0.7 V within some 20 ns, about 19 uA through the 0.5 pF into sy against the 2.25 uA that the pair can sink (development deck of wake_light at ff, 85 C, 1.98 V, with the amplifier's inner nodes saved). The kept fix arms the shunt from its own pair: a 1:1 copy of the pair's fb side (xpk, beside the mirror diode xpa) against 0.28 uA from the bias (xtk), through an inverter, gates an NMOS of 1 by 0.15 um (xclk) that holds sy at ground while fb is 40 to 80 mV or more below vref (a DC sweep of fb with the amplifier alone, tt, ss and ff at -20 and 85 C; the shunt itself trips 29 to 41 mV above vref there). Until VOUT has leapt, fb is far below vref and sy is held; the clamp lets go about 50 ns after the leap (tt, 27 C), before the loop brings VOUT to its level, and in a release fb is at or above its level, so the clamp is off. `signoff sim` of wake_light, step_fast, step_light, step and loop at tt, ss, ff and ff_rc_high, both temperature ends, and of step_seeds, rewake, wake, iq, pd and en_float, on a copy of the tree of commit d77af8e before its comments were final (bgr_core extracted, the other blocks as schematics): the shunt's peak through a wake-up fell from 16,967 uA to 0.0026 uA at ff, 85 C, which is its current at rest. The copy's gate doubles the load on the mirror node spa, which slows the pair's mirror: the 100 ns rises grew from 188.5 and 189.2 to 190.1 and 190.8 mV (ss, 85 C) and pm_shunt fell from 67.0 to 65.8 deg (ff, 85 C, 1.62 V); the quiescent current rose by 0.31 uA to 104.7 uA (tt), so the shunt now takes about 3.9 uA. Every other row moved by under 1 mV, 0.1 deg or 0.05 us (the most, wake_light_peak from 1.2086 to 1.2079 V), except step_light_over_mismatch, which fell from 100.0 to 97.6 mV. A power-up with en tied to VIN through 1 kohm and VIN ramped in 1 us (development deck, no load) drew 15.9 mA at ff, 85 C and 11.6 mA at tt, 27 C through the shunt before the arming and its rest current after it (2.6 nA and 34 pA); with a 10 us ramp, at tt, ss and ff, it stayed at its rest current too.

## 7 Release path and loop margins

Figures in this section are from `signoff sim` with bgr_core extracted, on uncommitted trees after commit b2ed380, before the shunt of section 6 was added, unless a run is named. The short bench step_seeds (one 0 to 10 mA step and its release with 1 us edges, 10 seeds at tt and ss) reproduced the review's failing seed: 197.2 mV over at seed 1, ss, -20 C, and the lowest VOUT after the release at 1.127 V, with 10 of 20 seeds under 1.176 V.

**Comparator copies too small.** Seed 1 and seed 8 at ss, -20 C differed in the overshoot comparator's state at rest: the node ov sat 70 mV nearer its trip in seed 8, which tripped 0.5 us sooner, rose 106 mV and never left the pass gate high. The copies (0.75 by 1 um) and thresholds (0.95 and 1.4 by 2 um) were redrawn at four times their area with the same width-to-length ratios (1.5 by 2 um and 1.6 and 1.8 by 4 um). The longer devices do not scale as their ratios: at the first try the overshoot comparator idled on and VOUT fell 8 mV, so the thresholds were retuned from an operating-point deck to 1.03 uA (ov) and 1.12 uA (un) against a copy of 1.19 uA at tt. The overshoot comparator now trips once its copy's current has fallen by 13%, against about 31% before. Over the 20 seeds the release rose 70 to 112 mV and the lowest VOUT after it was 1.185 V at worst.

**Larger copies cost margin on pg.** The copies load the mirror gate, and pm_heavy_gate fell from 45.5 to 43.3 deg at ss, -20 C, 1.98 V, and to 41.4 deg with the replica of the gate clamp below on the pass gate, and pm_heavy from 49.5 to 45.7 deg there (`signoff sim` of loop at both supply ends, which the configuration had not run before). Rz of 15 and 14 kohm gave 51.4 and 56.4 deg of pm_heavy_gate, and 52.3 and 50.6 deg of pm_noload with slow transistors and low passives (the lowest of both temperature and supply ends). With Rz at 15 kohm pm_noload then fell to 44.9 deg at ff, -20 C, 1.62 V, a point of the fast corner at low supply. Cc went from 35 to 40 pF, which keeps the zero where 17 kohm and 35 pF put it: pm_noload 47.4 deg there and 54.7 deg at the slow, low-passive crossing, pm_heavy_gate 51.0 deg and pm_engaged 52.6 deg at ss, -20 C, 1.98 V, and pm_engaged 54.0 deg with fast transistors and high passives at -20 C, 1.98 V, where it was 43.9 deg. step_fast_recovery grew from 1.98 us with 35 pF to 2.27 us (ff_rc_high, 85 C).

**Clamp mirrors at nanoamps.** The first gate clamp failed after a 100 ns release at tt, 85 C: the gate went to 1.77 V and VOUT fell to 1.084 V. Its 1:6 and 1:4 mirrors from a 1 um rectifier delivered 2.2 and 1.7 times, because at 0.3 uA the kit's width bins differ in threshold by tens of millivolts. Mirrors of 1 um fingers gave their ratios, and the gate stopped at 1.37 V.

**Clamp threshold.** With a 0.3 uA threshold the clamp held the pass device near 4 uA, and the gate 0.11 V above its no-load level at ss, 85 C. release_dip read 1.180 V there. A threshold of 0.45 uA and a 1:30 turn into out1 gave 1.186 V.

**Clamp at wake-up.** The clamp saw no pass current at wake-up and held out1 at VIN, so the sink, boosted by the undershoot comparator, took the gate down with nothing opposing it and VOUT peaked at 1.434 V with no load (ff, -20 C) and 1.285 V (tt, -20 C), against 1.26 V. The clamp's threshold leg is now armed by fb through xca, which conducts only once VOUT is near its level, and the peak is 1.1995 V at both points.

**Clamp toggling with the overshoot comparator.** The first clamp cancelled the overshoot comparator by a current into its node ov. During that wake-up at ff, -20 C the two toggled at 3 to 5 MHz, with VOUT held 0.2 V over its level, because ov is the comparator's high-gain node. The deficit now steals the comparator's output at no, an NMOS diode, and the clamp and the comparator settle together.

**Clamp dropped.** With the shunt of section 6 the clamp moved no row: without it release_dip read 1.1947 V (1.1946 V with it), release_dip_fast 1.1948 V (1.1947 V) and release_dip_mismatch 1.1933 V (1.1931 V), and after a 1 us release the pass gate settled within 30 mV of its no-load level (`signoff sim` of step_light, step_fast and step_seeds at every corner on uncommitted trees with and without the clamp, the shunt in both). The shunt holds VOUT near 4% over its level, so the overshoot comparator no longer holds the gate near VIN for microseconds. The clamp doubled the time of every operating point (12.6 s against 5.7 s at 27 C, 1890 Newton iterations against 1088), and the first CI run of the tree with it, on a fresh clone of commit c019a3c, had spent 40 minutes on 8 cores before it reached the step benches, against an aim of 30 minutes for the whole run. It was stopped there and the clamp was removed.

## 8 CI time

Figures in this section are from CI runs or from `signoff sim`, each named, with bgr_core extracted (capacitance only in the regulator's benches, wire resistance in bgr_dc) and the other blocks as schematics; the deck tests of the operating points ran the regulator's and the loop's decks of such runs directly in ngspice.

The CI run of commit ee16d3b took 3,304 s on 8 cores against the plan's 30 minutes for the whole of CI, faults included. Summed over their runs, trim took 4,636 s, model 3,231 s and step_fast 1,345 s, and the fault q2_loop_open reran the model bench at all eight corner and temperature points, two at a time, for 885 s. Each run took three to four times as long in CI as alone: the trim bench at tt took 182 s there.

**Operating points.** Every operating point of the whole regulator takes 1,000 to 1,400 Newton iterations, because Newton's method does not converge from the first guess and ngspice falls back to gmin stepping. In the mode that signoff sets for the kit (`ngbehavior=hsa`, as the kit's own spinit does), it does so at every point of a temperature sweep too, even 5 C from a converged point (24 of 24 points of the trim sweep, against 7 of 24 without that mode), so each point costs a whole operating point. Node sets from a converged solution, a shunt resistance from every node, the KLU solver, larger iteration limits (1,000), skipping the first iteration, other gmin factors, looser pivoting and no device bypass were each tried on the regulator, on the loop alone or on the trim sweep; none removed the gmin stepping. The loop cut down to its two-stage amplifier, pass device and divider needs it too, while each kit device alone converges in 3 to 11 iterations. The cause was not found, and the operating points were left as they are.

**Less work per run.** Each change below was checked against the run before it, with the figures named:

- trim: one ngspice process in pipe mode takes the six readings and the sweep, instead of seven processes; the readings and both rows matched to the last digit at tt and at two seeds.
- model: the block runs sweep temperature in 15 C steps instead of 5 C (the tables read within 0.06 mV of the 5 C grid's over -20 to 85 C and the three supplies), and its runs go three at a time, the 32 codes in two decks: 274 s alone before, 121 s after, at tt, -20 C, with model_agreement 0.789 against 0.785 mV.
- q2_loop_open is judged on model_agreement_typical, the locked row's point at tt, -20 C, instead of at every corner; in the CI run of ee16d3b it read 31.4 to 43.8 mV at all eight points.
- loop: the reference is read once before the six cases, because each AC analysis makes its own operating point; every margin matched at tt at both temperature and supply ends.
- Largest transient steps, each against the old one at one or two points: step_fast 5 to 10 ns (every figure within 0.7 mV; 20 ns read the 100 ns dips 4 mV shallower), wake, wake_light and rewake 10 to 50 ns (times within 0.4 ns, peaks equal), load, top, iq and bgr_line 20 to 100 ns, and startup 1 us to 5 us on the ramp and 20 to 100 ns after it (levels equal).
- rewake: the three EN pulses 10 us apart instead of 15 us (worst wake-up within 7 ns at ss and ff_rc_high, both temperature ends).
- bgr_dc: the core's temperature sweep in 2.5 C steps instead of 1 C, with 27 C as an operating point of its own (span 0.2258 against 0.2185% at tt and 0.5717 against 0.5719% at ff, the scatter of reltol 1e-4, which is 80 uV at VREF).
- The three configurations are signed off side by side.

The CI run of commit 344a371 (all but the rewake and bgr_dc items) took 2,019 s, and that of commit 7059d90, with them, 1,911 s: still 111 s over the 30 minutes. The CI run of commit 0629598, which adds the shunt's rows of section 6 to two benches, took 1,880 s. The CI runs of both commits gave every row within the changes above; the 100 ns dips read 325.1 and 476.7 mV against 325.8 and 475.9 mV with the 5 ns step.

**Kept at the old step or length.** The 1 us dips need their 10 ns step: step_seeds read seed 1 at ss, -20 C as 108.7, 107.5, 104.1 and 103.7 mV with largest steps of 5, 10, 20 and 50 ns, so step, step_light and step_seeds keep 10 ns, and their dips read 1.2 and 2.3 mV (seeds 1 and 2) shallower than at 5 ns. The step bench kept its 60 us: with the 1 to 10 mA step at 13 us instead of 25 us, the rise after the release read 79.6 against 80.7 mV at ss, 85 C, though VOUT had settled within 0.5 mV by 8.7 us, so something slower than VOUT still moves after wake-up there; held at 10 mA for 12 us instead of 20 us, it read 78.4 mV.

**Slips on the way.** The first version of the parallel runs merged ngspice's notes into its output, and a gmin note split a figure's line in the seeds run; the first single reference reading in the loop bench made the failure count in the operating point's plot, where the AC analyses could not see it. Both were caught by their test runs before the commit.

**Operating points, found later.** Runs of the trim deck of the CI run of d4efa82 at tt, by hand in ngspice, found where the iterations go. A trace of the dynamic gmin stepping passes ten decades in 41 steps, 25 of them near 1.24e-8 S, where the loop turns on: with that conductance from every node the pass gate sits at VIN and the 1 mA load pulls VOUT to -0.68 V, and a little below it the loop regulates. That turning point is a fold of the homotopy, which the stepping passes in steps of 0.1% and less. A load resistor in place of the current sink left it (1,141 against 1,118 iterations), fixed gmin steps (5, 10 and 20) failed, and source stepping (10 and 30 steps) failed and fell back to the transient operating point (1,618 and 1,692 iterations). The kit's compatibility mode also runs the whole ladder at every point of a DC sweep, not only at the first: a supply sweep of 201 points in 0.1 mV steps of a pass device, divider and ideal saturating amplifier took 148,658 iterations with ngbehavior=hsa and 1,297 without (684 of them for the first point in both), so no sweep here can continue from its last point.

**Less work per run, later.** Each checked against a run on the tree before it, bgr_core extracted:

- model: CI fits the core's and loop's tables at the bench's own temperature and supply, one operating point, instead of over the grid of 24 (`--tables point`), and leaves the 20 mismatch draws, which no row reads, to make yield, which needs both (`-D model_tables=grid`). The bench's point is a point of the grid, so the comparison reads the same tables either way: `signoff sim` of model at tt on a copy of the tree of commit d77af8e gave model_agreement 0.7824 and 0.5807 mV at -20 and 85 C against 0.7886 and 0.5888 mV on the grid (the grid's figures equal to the CI run of d4efa82; the difference is the scatter of a separate operating point at reltol 1e-4), in 478 against 722 s of processor time for the two runs. The 32 codes now go in four decks, four at a time (each ngspice about 0.36 GB).
- step, step_light, step_fast and step_seeds start from the regulator's operating point with en high instead of a wake-up 8 us (7 us in step_seeds, 24 us in step) before the first edge, which also shortens them to 38, 52, 52 and 16 us. This was done for the time and changed figures, so it is a failure of the benches as they were, in the next section.

The CI run of commit 2b120ef, with these changes, took 2,861 s, longer than any run since ee16d3b, on a machine that was then slower: one operating point of the trim deck took 4.07 s alone and 7.2 s a copy with eight copies at once at 13:17, and 5.6 and 11.6 s at 15:18, just after that run. The shunt's arming of section 6 also added Newton iterations to every operating point of the regulator, 1,310 iterations in 48 gmin steps at tt in the trim deck against 1,118 in 41, which the trim bench pays 720 times a run; its comparator and inverter are one more turning point for the gmin homotopy. No cut was made for that. The first draw of the datasheet curves from that run failed, because scripts/plot_datasheet.py still held the step benches' old time windows; the windows follow the new timelines since the commit of the documents.

## 9 Load steps from a woken regulator

Up to commit d77af8e every load-step bench woke the regulator from en at 1 us and stepped the load 7 to 24 us later. Started instead from the operating point with en high (`signoff sim` of step, step_light, step_fast and step_seeds at tt, ss, ff and ff_rc_high, both temperature ends, and of step_seeds with 10 seeds at ff and ff_rc_high, on copies of the tree after commit d77af8e, bgr_core extracted), the 1 us rises grew: overshoot 80.7 to 87.3 mV and step_light_over 83.0 to 91.6 mV (both ss, 85 C), and at ff_rc_high the dip from no load of seeds 5 and 2 grew from 200.1 to 222.9 mV and to 227.4 mV, over the 200 mV of the row. The 100 ns rows moved by under 1 mV and 0.1 us, the other 1 us rows by under 1 mV and 0.1 us, and the seed rows at tt and ss by under 1.1 mV. The cause of the rises: the overshoot comparator's NMOS mirror node no is driven to about 0.6 V during a wake-up, and once the comparator turns off it decays only through its diode's subthreshold current, so 60 us after a wake-up at ss, 85 C it still stood at 0.21 V against 0.05 V at the operating point, and the comparator answered a rise sooner; discharged by a switch for 4 us before the step, the woken step bench read 87.6 mV, as from the operating point. The seeds' dips are the undershoot comparator, which idles at its knee: at the operating point of seed 2 at ff_rc_high (227.4 mV) its rectifier node un sat at 0.24 V and its mirror node pu 0.59 V under VIN, against 0.49 V and 0.92 V for seed 1 (121.5 mV) and 0.32 V and 0.66 V for seed 9 (163.9 mV), so for seed 2 it starts from cut-off (the step_seeds decks of the CI run of 2b120ef, run again by hand with those nodes saved). How the wake-up had helped it was not looked at node by node. A part that has idled meets its load steps from the operating point, so the benches start there. The rows at the operating point were met but for the dip over seeds at ff_rc_high, now row step_light_under_mismatch_fast, which the narrower threshold below mends; the driver's history effect itself, a faster answer for tens of microseconds after any event that engaged a comparator, is not mended.

**Threshold narrowed (kept).** The undershoot comparator's threshold xthu narrowed from 1.8 to 1.7 and to 1.6 um (at 4 um), so it idles further above its knee, on copies of the tree of commit 2b120ef (`signoff sim` of step_seeds with 10 seeds at ff_rc_high, of loop and step_light at ss, ff and ff_rc_high, both temperature ends, and of iq and noise at tt and ff, bgr_core extracted). 1.7 and 1.6 um took the dip over the ten seeds at ff_rc_high from 227.4 to 147.4 and 137.1 mV, step_light_under from 152.8 to 146.1 and 140.8 mV (ss, 85 C), pm_light from 56.8 to 59.4 and 61.5 deg (ff, 85 C) and the lowest pm_noload of those corners from 46.8 to 58.1 and 62.4 deg, but pm_engaged from 51.7 to 50.5 and 49.4 deg (ss, -20 C, 1.98 V), the quiescent current from 104.7 to 107.3 and 110.0 uA (tt) and the output noise from 739 to 749 and 756 uV (ff, 85 C). It was kept at 1.7 um (commit 2547b3f). Its CI run failed only on the pending row of the dip, which signoff refuses once the row is met, and the CI run of 104359b, without that row, gave every row against the CI run of 2b120ef: the dip over the ten seeds at ff_rc_high 147.4 mV, at tt and ss 150.7 mV (165.7 before), the 100 ns dips 295.7 and 426.6 mV (325.1 and 477.5), the 100 ns rises 184.1 and 184.6 mV (190.1 and 190.5), wake-up 4.00 us (4.04), pm_noload 58.1 deg (46.8) and pm_light 59.4 deg (56.8); pm_engaged fell to 50.5 deg (51.7) and 57.3 deg at the crossing (59.2), pass_gate_headroom to 0.196 V (0.197), the stretch row psrr_10k to 33.8 dB (34.0), and the quiescent current rose to 107.3 uA and the output noise to 749 uV (ff, 85 C). VOUT at code 16 rose by 3.6 mV at tt, and the trim codes fell by one.

