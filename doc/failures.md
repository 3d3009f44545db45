# Design failures

Each entry records a failure met while designing, with its cause and the fix taken. Figures are from schematic simulations in ngspice with the kit's models.

## 1 Reference

**Mirror length beyond the model range.** A PMOS mirror drawn at L = 30 um stopped ngspice with "could not find a valid modelname". The kit's pfet_01v8_lvt bins end at L = 20 um. The mirror was redrawn at W/L = 10/19 (190 um2 a device).

**Wrong pin order on the tap switches.** The first vref_trim netlist gave VREF = 1.17 V and 380 uA from the ladder. The transmission-gate devices had their pins out of the kit's drain, gate, source, bulk order. The order was corrected.

**A1 latched with the core fully on.** At tt and ff, -20 C, the DC operating point and a slow VIN ramp both settled with the mirror gates near 0.2 V, VREF at 1.54 V (tt) and 1.72 V (ff) and 21 to 38 uA in the core. A transient started in that state stayed there. A1's tail current is mirrored from the core gates, so at high core current the tail outgrew what A1's load diode could carry, and A1's output was held low. A 200 kohm resistor in series with the tail's bias leg limits the tail current. A transient started in the latched state at ff -20 C now recovers to 0.797 V, and the whole-circuit supply-rejection bench, whose operating point had found this state at tt -20 C, now regulates.

**Reference overshoot at wake-up.** VREF rose to 1.27 V for 2.8 us after en in an early revision. The start-up leg released late and A1's load diode sat near VIN, which pulled the core further on. Smaller non-matching legs, a switch that ties A1's load diode to the gates while the start-up leg is active, and a pull-down of L = 2 um reduced it, but the whole-circuit wake bench still showed VREF peaks of 0.90 to 1.15 V at the six corner and temperature points (see section 3). Four causes remained, each found at tt in the wake bench, and each was fixed in bgr_core:
- A1's tail bias diode and tail were drawn at L = 4 um and came up about 0.5 us after the start-up leg released, so A1 could only pull the gates down. They are now W/L = 2/1 and 4/1.
- The transistor pull-down ran the gates down at 7 to 20 V/us and left them 100 mV below their level when the detector let go. It is now a switch in series with about 40 kohm of res_high_po, which slows the gates as they near their level.
- The switch that ties A1's load diode to the gates opened with the pull-down, 100 to 150 ns before the diode nodes had charged. It is now held by its own detector on node_b, reset at power-down like the start-up sense node.
- node_a charged ahead of node_b (eight units and R1) by up to 50 mV, and A1 drove the core past its level. A 0.2 pF MIM capacitor on node_a balances them.

With these the reference settles without overshoot (tt, 27 C: VREF peak equal to its final 0.7985 V, wake-up 3.36 us; run of signoff on the working tree before the commit that carries them).

## 2 Regulator loop

**No-load phase margin of 34 deg.** With Rz = 15 kohm and Cc = 20 pF the nulling zero sat too high, partly because 1/gm of the second stage subtracts from Rz. A wider second stage, Rz of about 20 kohm and Cc = 25 pF brought it above 50 deg at every corner.

**Heavy-load phase margin of 29 deg at 44 MHz.** With Rz = 30 kohm the pole of Rz against the first-stage output capacitance came down near 100 MHz. Rz went back to about 20 kohm.

**Wake-up overshoot to VIN with a standard-Vt second stage.** Cc starts discharged, so at enable the pass gate fell to the second stage's own equilibrium (VIN - 1.16 V) and VOUT rose to 1.35 to 1.96 V. A low-Vt mirror and second stage with a level-shift resistor in the mirror diode brought the peak to 1.27 V with a reference ramped by the bench.

**Mixed threshold flavours in the first stage.** A low-Vt second stage driven from a standard-Vt mirror left the first stage 0.68 V out of balance and VOUT 10 mV low. That combination was rejected.

**Soft-start capacitor without effect.** A 2 pF capacitor on the sink bias did not change the wake peak and was removed.

## 3 Whole circuit

**Light-load wake-up overshoot.** A case from a second reading of the plan predicted that at light load VOUT overshoots at wake-up and only the divider discharges it. The bench wake_light confirmed it at every corner: VOUT peaked at 1.37 to 1.70 V and entered its 2% band for the last time 5.5 to 6.9 us after en (first whole-circuit run, schematic). The reference's own overshoot (VREF up to 1.15 V at ff -20 C) drives most of it, and the error amplifier's first stage then winds up on Cc, so VOUT undershoots to 1.04 V before it settles. At 10 mA the load removes the overshoot within tens of nanoseconds, which is why the wake bench alone did not show it.

The fix was taken in two parts. A soft start on the error amplifier's reference input (a 40 kohm res_high_po in series, a 35 x 35 um MIM capacitor to a node that en_n grounds while the macro is on, and 175 kohm from vref to the amplifier's gate) slows the input so that the amplifier follows it. With the soft start alone the heavy-load phase margin fell to 45.7 deg, because the capacitor loaded the input pair's gate through the series resistor; the 175 kohm path restored it, at the cost of a wake-up of 4.02 us at tt. The reference-overshoot fix of section 1 then removed the cause. Rows wake_light and wake_light_peak hold the case at every corner; both were met at all six corner and temperature points in a full run of signoff on the working tree before that commit (last entry into the band at most 3.84 us, at ss -20 C; peak at most 1.1985 V, at ss 85 C).

**Sign-off of several benches at once failed on the logic netlist.** signoff's multi-bench run could not find rail_ctrl's cells until rail_ctrl's cell entry in the configuration named the generated netlist build/rail_ctrl/rail_ctrl.spice as its schematic. `make netlist` writes it before any run.
