# prompt-rail datasheet

Prompt-rail is a capless low-dropout regulator hard macro for SKY130. It supplies a trimmed 1.2 V at up to 10 mA from a 1.62 to 1.98 V input to the clock-recovery domain of an optical-link transceiver, and it is awake within 5 us of EN, so the domain can be power-gated between bursts. The output needs no external capacitor: the domain's own 200 pF of MIM decoupling is its load capacitance.

The reference is a current-mode (Banba) bandgap with a 1:8 pair of pnp_05v5 units, drawn 3 by 3 around Q1. Its output resistor carries a 5-bit level trim in 0.3% steps, and the production trim routine that sets the code ships with the macro. A two-stage Miller error amplifier drives a PMOS pass device through a resistive divider with a gain of 1.5, and a fast gate driver in the amplifier holds VOUT through load steps from and to light load with 1 us edges. A shunt in the amplifier sinks the excess once VOUT is 3 to 4% over its level, so a release from 10 mA with a 100 ns edge stays within 200 mV; it is armed only while the feedback is near its level, so a wake-up cannot open it. Quiescent current is 107.3 uA at tt, 27 C, and with EN low the macro draws 8.4 nA at most (ff, 85 C), both from the CI run named below with the core extracted.

All figures below come from the CI run of commit 104359b (`.ci/run` on a fresh clone on 2026-12-26 with an empty HOME, on 8 cores), unless another run is named. In that run the bandgap core is simulated from its drawn layout (extracted with capacitance in every whole-circuit bench, and with wire resistance for its level and slope), the other analog blocks from their SPICE netlists with junction areas and estimated wire loads, and the control logic from its synthesised gate netlist on the kit's cell netlists. Figures of the Python model say so.

## 1 Block diagram

The macro contains six leaf blocks under two levels of hierarchy. ldo_loop holds the error amplifier, the pass device and the divider, and prompt_rail holds ldo_loop and the other blocks.

```
 EN, TRIM[4:0] --> rail_ctrl --en_a, en_n, sel[31:0]-----------------+
                                                                     |
 VIN --+--> bgr_core --i_out--> vref_trim --vref--> error_amp (-)    |
       |    Q1 + 8xQ2, R1, R2a/b, R3 main, A1        (+)   |         |
       |      +--ibias---------------------------------> error_amp   |
       +--------------------------------------------> pass_device --> VOUT
                                  fb <----------- fb_divider <--------+
```

| Block | Content |
|---|---|
| bgr_core | Q1 and eight Q2 units, R1 (13 units), R2a and R2b (130 units each) and R3 main (79 6/7 units) of one res_high_po unit, PMOS mirror, amplifier A1, start-up leg, power-down switches and the bias leg of the error amplifier, drawn and extracted |
| vref_trim | 31 ladder steps of a quarter unit above R3 main and 32 one-hot transmission gates onto vref |
| error_amp | two-stage Miller amplifier with an NMOS-LVT input pair, 40 pF MIM Cc with a 15 kohm res_high_po nulling resistor, soft-start capacitor on the reference input, a fast gate driver of two current comparators on the input pair that drive the first stage's output and the sink class-AB, and an NMOS shunt of 50 um on VOUT, driven class-AB from its own pair on fb and vref, that conducts only 3 to 4% over the regulated level and is armed only while fb is near its level |
| pass_device | pfet_01v8_hvt, W = 360 um, L = 0.15 um |
| fb_divider | three equal res_high_po units, gain 1.5, 25 uA |
| rail_ctrl | enable buffers and one-hot trim decode, synthesised onto sky130_fd_sc_hd cells |

## 2 Pins

The macro has the pins below. Digital inputs swing between ground and VIN.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input supply, also the supply of rail_ctrl |
| en | input | 0 or VIN | enable, high is on, held low when open by an internal pull-down of about 1 Mohm |
| trim[4:0] | input | 0 or VIN | level-trim code, binary, 16 is nominal, to be driven while VIN is up |
| vout | output | 1.2 V, 0 to 10 mA | regulated output |
| gnd | ground | 0 V | ground and substrate |

The trim pins have no pull-down. With EN low they do not reach the outputs of rail_ctrl, but an open trim pin near mid-rail draws current in its input gates (12.1 uA at ff, 85 C, 1.98 V with trim0 held at 0.99 V, from `signoff sim` of a copy of the power-down deck on the circuits of commit b0aa24b, outside CI, with the core extracted).

## 3 Operating conditions

The macro is specified over the conditions below.

| Quantity | Range |
|---|---|
| VIN | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Process | typical, slow and fast corners of the kit, with resistors and capacitors at their own corners |
| Load current | 0 to 10 mA (the divider's 25 uA is the minimum load) |
| Load capacitance | 200 pF of MIM decoupling in parallel with the domain (a resistor and 50 pF) |
| EN and trim drive | through 1 kohm or less, edges of 1 ns or slower |
| EN driver current with EN high | 1.79 uA at tt, 27 C, 1.8 V and 2.28 uA at ff with low resistors, -20 C, 1.98 V, into the pull-down (`signoff sim` of a throw-away operating-point deck on the circuits of commit b0aa24b, outside CI, core extracted) |

## 4 Electrical characteristics

The table gives each row of the specification and of the project at its limit. Typical is the tt corner at -20 and 85 C (or 27 C where the row has no temperature points). Worst is the worst of tt, ss, ff and the project corner ff_rc_high (fast transistors with slow resistors and capacitors at 1.62 V) at both temperature ends, or of 20 mismatch seeds where the row names them. The source column says which views were simulated: "extracted" is bgr_core from its layout with the other blocks as schematics, "extracted rc" is bgr_core alone with wire resistance.

| Row | Limit | Typical | Worst | Where | Source |
|---|---|---|---|---|---|
| VOUT from EN, code 16, 1 mA, typical corner | 1.146 to 1.254 V | 1.208 V | | tt, 27 C | extracted |
| VOUT from EN, code 16, 1 mA, every corner | 1.146 to 1.254 V | 1.202 / 1.210 V | 1.200 V | ff, -20 C | extracted |
| VOUT after trim, lowest over -20 to 85 C and 1.62 to 1.98 V | at least 1.176 V | 1.195 V | 1.193 V | ff_rc_high | extracted |
| VOUT after trim, highest | at most 1.224 V | 1.204 V | 1.204 V | tt | extracted |
| VOUT after trim, lowest, 20 seeds at tt | at least 1.176 V | | 1.191 V | seed 6 at tt | extracted |
| VOUT after trim, highest, 20 seeds at tt | at most 1.224 V | | 1.207 V | seed 7 at tt | extracted |
| Load regulation, 0.1 to 10 mA at 1.62 V | at most 15 mV | 0.39 / 0.70 mV | 1.30 mV | ff, 85 C, 1.62 V | extracted |
| Undershoot, 1 to 10 mA in 1 us | at most 200 mV | 48.7 / 63.5 mV | 76.7 mV | ss, 85 C | extracted |
| Overshoot, 10 to 1 mA in 1 us (project) | at most 200 mV | 49.5 / 68.3 mV | 83.0 mV | ss, 85 C | extracted |
| Dip, 0 or 0.1 to 10 mA in 1 us (project) | at most 200 mV | 101.6 / 134.3 mV | 146.1 mV | ss, 85 C | extracted |
| Rise, 10 to 0 or 0.1 mA in 1 us (project) | at most 200 mV | 68.5 / 71.4 mV | 87.1 mV | ss, 85 C | extracted |
| Dip, 0 to 10 mA in 1 us, 10 seeds at tt and at ss, -20 C (project) | at most 200 mV | | 150.7 mV | seed 5 at tt | extracted |
| Dip, the same, 10 seeds at ff_rc_high, -20 C, 1.62 V (project) | at most 200 mV | | 147.4 mV | seed 5 at ff_rc_high | extracted |
| Rise, 10 to 0 mA in 1 us, 10 seeds at tt and at ss, -20 C (project) | at most 200 mV | | 93.5 mV | seed 8 at tt | extracted |
| Lowest VOUT after a 1 us release to 0 or 0.1 mA, referred to 1.200 V (project) | at least 1.176 V | 1.1996 / 1.1993 V | 1.1984 V | ff_rc_high, 85 C | extracted |
| The same after a release to 0 mA, 10 seeds at ss, -20 C (project) | at least 1.176 V | | 1.1943 V | seed 2 at ss | extracted |
| Back within 2% after a rising 1 us edge from light load (project) | at most 2 us | 0.77 / 1.12 us | 1.61 us | ff_rc_high, 85 C | extracted |
| Back within 2% after a falling 1 us edge to light load (project) | at most 10 us | 1.17 / 2.57 us | 3.79 us | ff_rc_high, 85 C | extracted |
| Dip, 0.1 to 10 mA in 100 ns (project) | at most 200 mV | 198.9 / 270.4 mV | 295.7 mV | ss, 85 C | extracted, missed |
| Rise, 10 to 0.1 mA in 100 ns (project) | at most 200 mV | 126.8 / 154.2 mV | 184.1 mV | ss, 85 C | extracted |
| Dip, 0 to 10 mA in 100 ns (project) | at most 200 mV | 287.7 / 367.8 mV | 426.6 mV | ss, 85 C | extracted, missed |
| Rise, 10 to 0 mA in 100 ns (project) | at most 200 mV | 127.3 / 154.5 mV | 184.6 mV | ss, 85 C | extracted |
| Lowest VOUT after a 100 ns release to 0 or 0.1 mA, referred to 1.200 V (project) | at least 1.176 V | 1.1996 / 1.1993 V | 1.1985 V | ff_rc_high, 85 C | extracted |
| Back within 2% after a rising 100 ns edge from light load (project) | at most 2 us | 1.36 / 1.72 us | 2.23 us | ff_rc_high, 85 C | extracted, missed |
| Back within 2% after a falling 100 ns edge to light load (project) | at most 10 us | 1.70 / 3.18 us | 4.43 us | ff_rc_high, 85 C | extracted |
| Wake-up, EN to VOUT within 2%, 10 mA | at most 5 us | 2.94 / 2.99 us | 4.00 us | ss, 85 C | extracted |
| Wake-up, stretch row | at most 2 us | 2.94 / 2.99 us | 4.00 us | ss, 85 C | extracted, missed |
| Wake-up at 0 and 0.1 mA, last entry into 2% (project) | at most 5 us | 2.21 / 2.09 us | 3.07 us | ss, -20 C | extracted |
| VOUT peak at wake-up, 0 and 0.1 mA (project) | at most 1.26 V | 1.203 / 1.210 V | 1.212 V | ss, 85 C | extracted |
| Re-wake after EN low for 50 ns, 200 ns and 1 us (project) | at most 5 us | 2.65 / 2.71 us | 3.48 us | ss, 85 C | extracted |
| Phase margin, 0.1 mA, 200 pF | at least 45 deg | 62.0 / 61.8 deg | 59.4 deg | ff, 85 C | extracted |
| Phase margin, 10 mA, 200 pF | at least 45 deg | 60.8 / 72.4 deg | 60.8 deg | tt, -20 C | extracted |
| Phase margin, divider load only, both supply ends (project) | at least 45 deg | 62.8 / 62.9 deg | 58.1 deg | ff, -20 C, 1.62 V | extracted |
| Phase margin, 10 mA, 100 pF on the reference input, both supply ends (project) | at least 45 deg | 53.2 / 65.4 deg | 51.6 deg | ss, -20 C, 1.98 V | extracted |
| Phase margin, 10 mA, undershoot comparator held engaged, both supply ends (project) | at least 45 deg | 52.8 / 57.3 deg | 50.5 deg | ss, -20 C, 1.98 V | extracted |
| Phase margin of the shunt's loop, 1 mA forced into VOUT, both supply ends (project) | at least 45 deg | 69.5 / 68.4 deg | 65.8 deg | ff, 85 C, 1.62 V | extracted |
| Shunt current during a wake-up, 0 and 0.1 mA (project) | at most 1 uA | 0.00085 / 0.9 nA | 2.6 nA | ff, 85 C | extracted |
| Shunt current settled after a wake-up (project) | at most 1 uA | 0.00085 / 0.9 nA | 2.6 nA | ff, 85 C | extracted |
| Shunt current at rest, 10 seeds at tt and at ss, -20 C (project) | at most 1 uA | | 37 pA | seed 7 at tt | extracted |
| Phase margin, divider load only, slow transistors with low passives, both temperature and supply ends (project, signoff/crossings.toml) | at least 45 deg | | 59.8 deg | ss_rc_low, 85 C, 1.62 V | extracted |
| Phase margin, undershoot comparator held engaged, the same crossing (project) | at least 45 deg | | 57.3 deg | ss_rc_low, -20 C, 1.98 V | extracted |
| Phase margin of the shunt's loop, the same crossing (project) | at least 45 deg | | 67.4 deg | ss_rc_low, 85 C, 1.62 V | extracted |
| Phase margin of A1's loop | at least 45 deg | 60.5 / 66.3 deg | 58.8 deg | ss, -20 C | extracted |
| Reference after a 1 ms VIN ramp, dead starts and a brown-out | 0.76 to 0.84 V | 0.7986 / 0.7990 V | 0.7930 V | ff_rc_high, 85 C | extracted |
| Reference after the VIN ramp, 20 seeds at ss (project) | 0.76 to 0.84 V | | 0.7839 V | seed 19 at ss | extracted |
| Reference settling from EN, within 1% (project) | at most 2 us | 0.88 to 1.37 us | 1.53 us | ff_rc_high, 85 C, 1.62 V | extracted |
| Reference overshoot at wake-up (project) | at most 3% | 0.04 to 0.46 % | 0.50 % | ss, 85 C, 1.98 V | extracted |
| Reference line, 1.62 to 1.98 V, 20 seeds at ss, 85 C (project) | -0.2 to 0.2% | | 0.123 % | seed 17 at ss | extracted |
| Pass gate at 10 mA (project) | at least 0.18 V | 0.462 / 0.593 V | 0.196 V | ss, -20 C | extracted |
| Quiescent current, no load | at most 120 uA | 107.3 uA | | tt, 27 C | extracted |
| Power-down current, EN low | at most 2 uA | | 0.0084 uA | ff, 85 C | extracted |
| VOUT with EN open after a VIN ramp (project) | at most 0.1 V | 0.03 / 0.30 uV | 2.39 uV | ff, 85 C | extracted |
| EN level when open, during and after the ramp (project) | at most 0.1 V | 1.48 / 1.53 mV | 1.63 mV | ff_rc_high, 85 C | extracted |
| Supply rejection at 10 kHz, worst of 0.1 and 10 mA, stretch row | at least 40 dB | 45.5 / 39.4 dB | 33.8 dB | ff_rc_high, 85 C | extracted, missed |
| Output noise, 10 Hz to 10 MHz, 1 mA (project, from .noise) | at most 1 mV rms | 583 / 722 uV | 749 uV | ff, 85 C | extracted |
| Model against transistors, largest VOUT difference over 32 codes | at most 4 mV | 0.77 / 0.56 mV | 0.81 mV | ss, -20 C | model and extracted |
| The same at tt, -20 C alone, the point on which the fault q2_loop_open is judged (project) | at most 4 mV | 0.77 mV | | tt, -20 C | model and extracted |
| Reference level at code 16, 27 C | 0.788 to 0.812 V | 0.7993 V | 0.7981 V | ff | extracted rc |
| Reference span over -20 to 85 C at code 16 | at most 1.0% | 0.23% | 0.57% | ff | extracted rc |

The two stretch rows gate nothing and are missed. Their best figures and the attempts made on them are kept with the open items in section 11.

Some margins are thin: pm_engaged (5.5 deg at ss, -20 C, 1.98 V), pm_heavy_gate (6.6 deg), pass_gate_headroom (16 mV), pm_noload (13.1 deg at ff, -20 C, 1.62 V) and the two 100 ns releases (15.4 mV). The two dips with 100 ns edges and the time back within 2% after a rising 100 ns edge are missed and stand in signoff/pending.

## 5 Reference error and trim

### 5.1 Error before and after trim

The trim bench measures VOUT at 27 C, 1.8 V and 1 mA at code 16, searches the code with the production routine, and sweeps the trimmed part over -20 to 85 C at VIN 1.62, 1.8 and 1.98 V. The table gives the error from 1.2 V before trim (code 16) and after trim (at the trim condition). The code reaches an untrimmed error of -4.3% to +5.0%.

| Case | Before trim | After trim | Code |
|---|---|---|---|
| tt | +0.64% | +0.04% | 14 |
| ss | +0.90% | -0.00% | 13 |
| ff | +0.40% | +0.10% | 15 |
| ff_rc_high | +0.47% | -0.13% | 14 |
| 20 seeds at tt, mean | +0.17% | -0.02% | 8 to 27 |
| 20 seeds at tt, one sigma | 1.23% | 0.10% | |
| 20 seeds at tt, worst | -3.32% (seed 6) | +0.14% (seed 7) | 27 and 18 |

The error before trim at the corners fell from +0.47 to +0.81% in the CI run of 001ef8f to +0.11 to +0.59%, because the enlarged undershoot comparator idles closer to its knee (0.06 uA in its rectifier at tt against 0.1 uA) and lifts out1 less. Seed 6 lies about 1.0 point inside the trim's reach. Without it the 19 other seeds span -1.23% to +2.38% (one sigma 0.94%, against 0.95% in the CI run of 001ef8f). The seeds' draws changed with the shunt's arming (commit d77af8e), which added devices to the netlist, so a seed is not the sample of the same number in earlier runs.

The model sweep below puts numbers on the tail. `make yield` ran the model bench at 27 C at tt, ss and ff (block runs and a 20-draw mismatch run each), then 2,000 mismatch draws a corner through the model, each trimmed by the production routine at 27 C and 1.8 V and swept over -20 to 85 C in 5 C steps at VIN 1.62, 1.8 and 1.98 V. It was run once, on a clean clone of commit 6dfcf8c, with seed 1 (6 min 33 s on two cores), before the fast gate driver, and was not run again on the driver, on the release path or on the 15 C grid that the model bench's block runs now use.

The table gives its figures, all from the model. The trim's reach was -4.78% to +4.48% of the code-16 level at every corner.

| Corner | Parts in 1.2 V +/-2% after trim | Untrimmed mean | One sigma | Untrimmed range | Codes used | Out of reach | Worst after trim |
|---|---|---|---|---|---|---|---|
| tt | 2,000 of 2,000 (100%) | -0.08% | 0.76% | -2.87 to +2.61% | 7 to 26 | 0 | -0.44% (85 C, 1.62 V) |
| ss | 2,000 of 2,000 (100%) | +0.06% | 0.83% | -3.46 to +3.27% | 5 to 28 | 0 | -0.35% (-20 C, 1.98 V) |
| ff | 2,000 of 2,000 (100%) | -0.22% | 0.70% | -2.81 to +2.22% | 9 to 26 | 0 | -0.92% (85 C, 1.62 V) |

The model adds each draw's offsets and mirror ratios as constants over temperature and supply, so a slope that mismatch adds is not modelled, and its covariance comes from 20 draws at 27 C and 1.8 V. With 2,000 draws a failure rate below about 0.05% cannot be seen. The model's untrimmed spread at tt (0.76% one sigma) is narrower than that of the 20 transistor seeds of the CI run of 6dfcf8c (1.14% with their worst seed, 0.85% without).

### 5.2 Trim procedure

The level is trimmed once, at one temperature, on the tester. The routine is prompt_rail/trim.py, and the trim bench runs the same code on the transistors.

1. Power the macro at VIN = 1.8 V and 27 C with EN high and a 1 mA load.
2. Apply code 16 and measure VOUT. This is the untrimmed reading.
3. Bisect the codes 0 to 31 for the pair of adjacent codes whose readings bracket 1.2 V, measuring VOUT at each code visited.
4. Measure the neighbours of the code nearest 1.2 V, and take the code whose reading is nearest 1.2 V (the lower on a tie).
5. Reject the part if the readings do not rise with the code, which shows a reversed or stuck trim bus.
6. Flag the part if the target lies beyond code 0 or code 31.
7. Store the code in the part's fuses or register, which drive trim[4:0] whenever VIN is up.

The search takes five to seven readings. Each code moves VOUT by 0.3% of its code-16 level (3.6 mV).

## 6 Output noise

Output noise is an estimate from ngspice's .noise analysis, because ngspice's devices are silent in transient. The noise bench runs .noise on the whole regulator at 1 mA at every corner and both temperature ends.

| Band | tt, -20 / 85 C | Worst | Where |
|---|---|---|---|
| 10 Hz to 100 kHz | 234 / 275 uV rms | 300 uV rms | ff_rc_high, 85 C |
| 10 Hz to 10 MHz | 583 / 722 uV rms | 749 uV rms | ff, 85 C |

The model bench gives the same two figures from block runs. It takes the reference's noise density at vref with the loop in place, passes it through the closed loop's transfer from vref to VOUT (an AC run of the loop from a quiet source), and adds the loop's own noise with that quiet source. In the CI run the estimate came to 234 and 274 uV rms (100 kHz) and 589 and 723 uV rms (10 MHz) at tt, -20 and 85 C (model, core extracted). The reference makes most of it, and the threshold device of the fast gate driver's undershoot comparator, which idles just above its knee and feeds out1 twentyfold, is the largest single device in the loop. The five largest contributors at tt, 85 C, over 10 Hz to 10 MHz, from the model bench of the CI run (an estimate, core extracted), are listed below with the device that each extracted name stands for.

| Contributor | Device | At VOUT |
|---|---|---|
| xbgr.x178 | A1 input pair, half on node_b (nfet_01v8_lvt 20/5) | 227 uV |
| xbgr.x495 | A1 input pair, half on node_b | 227 uV |
| xbgr.x426 | A1 input pair, half on node_a | 218 uV |
| xbgr.x482 | A1 input pair, half on node_a | 218 uV |
| xloop.xamp.xthu | threshold of the undershoot comparator (nfet_01v8 1.7/4) | 214 uV |

The row's limit of 1 mV rms is 0.08% of VOUT, or 50 ppm rms of frequency on a clock-recovery VCO with a supply pushing of 5%/V.

## 7 Model

The Python model (prompt_rail/model.py) follows the reference's equations: the two diode nodes with A1's offset between them, the mirror ratios, I3 (R3 main + k Ru) at code k, and VOUT = 1.5 (VREF + the error amplifier's offset). It takes its parameters from block runs that the model bench makes at each corner: a PNP unit's VBE at six currents over -20 to 85 C (fitted to the Gummel-Poon diode within 0.11 mV), the resistor unit over temperature, the tap ladder at all 32 codes, the divider, the core and loop over -20 to 85 C in 15 C steps at three supplies, and 20 mismatch draws of the core and loop for the spread of the offsets and mirror ratios. It then runs the whole regulator at all 32 codes at the bench's corner and temperature, and the largest difference is judged by row model_agreement.

The table gives the main block parameters at tt: the model bench of the CI run, and for the three spreads the model bench with its grid and mismatch draws (`signoff sim` of model at tt with `-D model_tables=grid` on a copy of the tree of commit d77af8e, before the undershoot threshold of commit 2547b3f moved the error amplifier's offset by about +2.1 and +2.7 mV; the spreads were not run again).

| Parameter | Value |
|---|---|
| Resistor unit at 25 C | 2.118 kohm, 455 ppm/K |
| PNP unit VBE at 2 uA, 25 C | 0.7015 V |
| Ladder step | 0.250 units |
| Divider gain | 1.500 |
| A1 offset, one sigma | 0.72 mV |
| Error-amplifier offset, systematic at -20 and 85 C | +2.97 mV, +7.76 mV |
| Error-amplifier offset, one sigma | 4.1 mV |
| Output-leg mirror ratio I3 / I1, one sigma | 0.46% |

The error amplifier's offset and its spread are larger than the 0.2% that the plan budgets for them (4.1 mV one sigma is 0.52% of VREF). Before the fast gate driver they were -0.9 mV and 3.1 mV one sigma (CI run of 6dfcf8c), and with the driver's first comparator devices 4.7 mV one sigma (CI run of 001ef8f). The driver's undershoot comparator idles at its knee, so its copy and threshold devices set part of the offset, and at four times their first area they set less of it. The trim removes it with the rest of the untrimmed error, as section 5 shows.

![VOUT against trim code, model and transistors](plots/vout_code.png)

The plot shows VOUT at every code and the model's error at tt, -20 and 85 C, from the model bench of the CI run of commit 104359b, drawn by scripts/plot_datasheet.py.

## 8 Control logic

rail_ctrl buffers EN into en_a and en_n and decodes trim[4:0] one-hot onto sel[31:0] while EN is high. With EN low every sel is low. The checks below ran in the same CI run.

| Check | Result |
|---|---|
| Decode testbench, every code with EN high and low, RTL and gate netlist in Icarus | 0 failures (128 vectors a view) |
| Reset test, EN low with trim undriven or unknown, and every input undriven at power-up | 0 unknown outputs |
| Stock OpenROAD flow on sky130hd, virtual clock of 20 ns, slow and fast corners, 5% derate | setup slack 8.69 ns, hold slack 8.46 ns, 0 routing violations |

## 9 Layout

The drawn core measures 227 by 303 um (68,809 um2). It is clean in Magic DRC and matches its schematic in netgen LVS. The PNP array is at the top, the interleaved resistor array with a ring of dummy units at the left, the PMOS row with the mirror drawn A B C C B A above the routing channel, and the NMOS row with A1's pair drawn A B B A below it. The other blocks are not drawn.

![Layout of bgr_core](plots/bgr_core_layout.png)

## 10 Typical curves

Every curve below is drawn by scripts/plot_datasheet.py from the tt runs of the CI run of commit 104359b, with bgr_core extracted and the other blocks as schematics, and the PNGs are copied into doc/plots/. `make plots` draws the same curves from its own runs.

![VOUT against temperature](plots/vout_temperature.png)

VOUT after trim at 27 C, 1.8 V and 1 mA (code 16), over -20 to 85 C at the three supplies (trim bench).

![Wake-up at 10 mA](plots/wake_up.png)

EN and VOUT at wake-up with a 10 mA load, at -20 and 85 C (wake bench).

![Load step](plots/load_step.png)

VOUT for a load step from 1 to 10 mA and back with 1 us edges, at -20 and 85 C (step bench).

![Load step from no load](plots/light_step.png)

VOUT for a load step from 0 to 10 mA and back with 1 us edges (step_light bench) and with 100 ns edges (step_fast bench), at -20 and 85 C. The 100 ns dips miss their 200 mV rows.

![Release from 10 to 0 mA](plots/release.png)

VOUT and the pass gate after a release from 10 to 0 mA with 1 us and 100 ns edges, at -20 and 85 C (step_light and step_fast benches). The shunt takes VOUT back to about 1.25 V within 100 ns of the 100 ns release and holds it there while the pass gate rises to its no-load level at about 0.3 V/us. VOUT then returns to its level with no dip below its band.

![Loop gain and phase](plots/loop_gain.png)

Regulator loop gain and phase at 0.1 and 10 mA with 200 pF, from Tian's double injection at the feedback break, at -20 and 85 C (loop bench).

![Supply rejection](plots/supply_rejection.png)

Rejection of ripple on VIN at VOUT against frequency, at 0.1 and 10 mA, at -20 and 85 C (psrr bench).

## 11 Open items

The items below are open and listed in signoff/pending.

| Item | State |
|---|---|
| Load steps with 100 ns edges from light load | dip 295.7 mV from 0.1 mA and 426.6 mV from 0 mA (ss, 85 C) against 200 mV, and 2.23 us back within 2% after the rising edge against 2 us (ff_rc_high, 85 C). Three driver topologies were tried, and the releases now meet their rows with the shunt |
| Wake-up stretch row, 2 us | 4.00 us at ss, 85 C. Three attempts with the fast gate driver (and Cc at 30 pF) reached 3.20 us at best, and three before it 3.09 us |
| Supply rejection stretch row, 40 dB at 10 kHz | 33.8 dB at ff_rc_high, 85 C. Three attempts on the loop before the driver reached 38.7 dB at best, and three with it 33.0 dB. The reference's own path limits it |
| Second-temperature slope trim | later work of the specification, not built |
