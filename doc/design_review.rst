.. ------------------------------------------------------------------------------
.. design_review.rst    review findings against the plan and their fixes
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below names a failing case that was
worked through by hand, and the plan was fixed before the first circuit was
written. A second reading of the plan added findings S1 to S3. No limit was
eased for any of them.

1 Findings
----------

The table gives each finding with its severity, the fix taken and the bench,
row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both loop benches broke their loops at high-impedance nodes, so a
       series voltage source read the loop gain tens of degrees wrong (a true
       43 deg margin read as 100 deg at fb)
     - serious
     - Double injection (one voltage and one current injection, two AC runs)
       at each break port, with the margin arithmetic as product code
     - benches loop and bgr_loop; rows pm_light, pm_heavy, bgr_stability;
       tests/test_stability.py
   * - R2
     - A fixed Rz zero at the 0.1 mA crossover gave 36 to 40 deg at ff 85 C,
       and about 13 deg with only a 5 uA divider as load
     - serious
     - Zero at half the lowest 0.1 mA crossover or below, divider raised to
       25 uA as the minimum load, a project row at no load
     - bench loop at every corner and both temperature ends; rows pm_light,
       pm_heavy, pm_noload; bench iq
   * - R3
     - Undershoot was budgeted with the pass device saturated, but at ss 85 C
       and 1.62 V it is in triode with about 19 mS, giving 240 to 650 mV
     - serious
     - Integral gain gm_pass (2/3) gm1 / Cc budgeted at 6.4e4 A/(V s) at that
       corner
     - bench step at every corner; row undershoot
   * - R4
     - A start-up leg that released on equal diode nodes could leave the core
       at zero current, because the nodes agree within 0.4 mV below 2 uA a
       branch
     - serious
     - Release on a replica of the core current at about 70% of nominal, A1
       turns the core on below its common-mode range, start-up from preset
       nodes, short en low pulses
     - bench startup (ramp and two preset starts); rows bgr_startup and
       bgr_startup_mismatch (20 seeds at ss); bench rewake and row rewake
   * - R5
     - A pfet_01v8 pass device leaks several uA at ff 85 C against the 2 uA
       power-down row
     - serious
     - pfet_01v8_hvt only, sized from a drive and leakage sweep
     - benches/pass_sweep.sp; bench pd and row power_down
   * - R6
     - The untrimmed spread (about 5.3% with the plan's offsets and mirror
       sizes) did not fit the -4.3% to +5.0% reach of the trim
     - serious
     - A1 offset 0.55 mV one sigma, mirror legs of about 190 um2, R3 main
       sized for 0.800 V at code 16
     - bench trim (untrimmed_err_pct) over 20 seeds; rows vout_low_mismatch,
       vout_high_mismatch; `make yield` (2,000 model draws at tt, ss and ff)
   * - R7
     - Slewing the pass gate through Cc and a slow reference added up to 4.4 to
       5.3 us against the 5 us wake-up
     - serious
     - Each wake step budgeted as C dV / I at ss 1.62 V at both temperature
       ends, the pass gate slewed by current into capacitance
     - bench wake (t_wake_us, t_vref_us, t_gate_us); row wake_up
   * - R8
     - The flow of a combinational rail_ctrl had no clock, so its slack was
       infinite and meaningless
     - minor
     - Virtual clock with input and output delays, and a run with too short a
       period must show negative slack
     - bench flow; rows logic_setup_slack, logic_hold_slack; planted fault
       clock_period_us (period written as 0.02) must fail logic_setup_slack
   * - R9
     - R2/R1 of 10.7 left a slope of -0.6% over temperature after a 27 C trim
     - minor
     - R2/R1 near 10.1 from a temperature sweep, R3 re-centred
     - bench trim (sweep over -20 to 85 C); rows vout_low, vout_high
   * - R10
     - Row function was never run at ss 85 C or ff -20 C
     - minor
     - Rows function and model_agreement run at -20 and 85 C at every corner
     - bench top; row function
   * - S1
     - Wake-up judged only at 10 mA hides an overshoot at light load: at ff,
       1.98 V, no load, an input pair that is off while vref is low lets the
       second stage pull the pass gate down, and only the 48 kohm divider
       discharges VOUT
     - serious
     - Confirmed at every corner (peak 1.37 to 1.70 V, schematic, wake_light
       on commit 006aabf). Fixed at the cause:
       the reference no longer overshoots at wake-up (bgr_core start-up
       leg), and a soft start on the error amplifier's reference input lets
       the amplifier follow it; wake at no load and 0.1 mA with project rows
     - bench wake_light; rows wake_light and wake_light_peak, met
   * - S2
     - No row judged the re-wake time, so a start-up sense node that
       discharges only by leakage could leave the core dead after a short en
       low pulse
     - serious
     - Project row on t_rewake_us at every corner and both temperature ends;
       power-down resets the start-up sense node and the tracking detector
     - bench rewake; row rewake, met
   * - S3
     - A C-only extraction cannot show a layout error in reference level or
       slope, such as 1 kohm of li1 in series with R1 (VREF -1.6%)
     - serious
     - The drawn core is extracted with wire and contact resistance on the
       R1, R2, emitter, ground and mirror-source nets, and simulated for
       level and slope
     - signoff/bgr_core.toml, "rc" extraction; rows bgr_level and
       bgr_slope, met on the extracted core

2 Review of the first cut
-------------------------

The first cut of every block was read again with its waveforms and figures,
and each fault below was shown in a run before it was mended. Runs are named
by the commit that they simulated; "extracted" marks runs on the drawn core.
The table gives each case with its fix and the row or test that keeps it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The trim bench printed the error before trim, but no report showed it
     - minor
     - The results give error before and after trim per corner and over the
       seeds (mean, sigma, three sigma, worst) against the trim's reach
     - bench trim (untrimmed_err_pct); results table of the README
   * - C2
     - Wake-up 4.31 us at ss, 85 C against 5 us, and 4.93 us at ff
       transistors with high resistors and capacitors (commit 38bbcb8)
     - serious
     - Reference start-up reworked (C7), soft start cut to 0.8 pF (C3).
       Wake-up is at most 3.75 us at every corner and at ff_rc_high. Three
       attempts at the 2 us stretch row reached 3.09 us at best
     - rows wake_up, bgr_wake; stretch row wake_up_fast listed in
       signoff/pending
   * - C3
     - Output noise 508 uV rms over 10 Hz to 10 MHz at tt, 1 mA, with the soft
       start's 175 kohm Rg the largest part (commit d77e360)
     - serious
     - Rg removed; soft start kept as a capacitor on the input gate, chosen
       with wake-up, the light-load peak and noise in view (design failure
       notes, section 2). Noise below 100 kHz is unchanged (246 uV at tt);
       to 10 MHz it rose to 597 uV, because the smaller capacitor filters
       less of the reference's noise (`signoff sim` of noise at tt on commit
       4834aca, extracted core)
     - bench noise and project row output_noise (at most 1 mV rms); the
       model's estimate with its largest contributors (bench model)
   * - C4
     - Supply rejection 37.5 dB at ss, 85 C against the 40 dB stretch row,
       with no path named (commit d77e360)
     - minor
     - Path found by putting the ripple on one block at a time: the reference
       gives -41.1 dB at VOUT. Three attempts on the loop reached 38.7 dB
       (runs on uncommitted trees before commit d84a358). With the extracted
       core the worst is 35.0 dB at ff_rc_high, 85 C (CI run of b685f0e)
     - stretch row psrr_10k, listed in signoff/pending
   * - C5
     - The drawn core's level and slope had no rows
     - serious
     - Locked rows bgr_level and bgr_slope on the extracted core with wire
       resistance
     - signoff/bgr_core.toml
   * - C6
     - The tracking release sat on its trip point at ss, 85 C, 1.98 V; over 20
       seeds VREF moved by -1.74% to +0.93% from 1.62 to 1.98 V (bench
       bgr_line on the circuits of commit 38bbcb8)
     - serious
     - The release latches once node_b trips it and is reset by en low:
       +0.07% to +0.12% (commit 4ec9171)
     - row bgr_line_mismatch (ss, 85 C, 20 seeds)
   * - C7
     - At ff transistors with high resistors and capacitors, -20 C, 1.62 V,
       wake-up took 4.70 to 6.70 us over 20 seeds, because the start-up leg
       let go at 56% of the core current (commit 38bbcb8)
     - serious
     - The detector watches r3_top, the output leg's current in R3 main; A1
       made faster with a quarter-area load and a half-area mirror
     - project corner ff_rc_high; rows bgr_wake and bgr_wake_peak at both
       supply ends
   * - C8
     - The start-up bench's preset runs began with VREF at 0.500 V (tt, 85 C,
       commit 38bbcb8), so they never started dead
     - serious
     - Dead starts preset every node of the state a brown-out leaves, the run
       fails if VREF begins above 0.1 V, and a brown-out with en high was
       added
     - bench startup; rows bgr_startup and bgr_startup_mismatch
   * - C9
     - pm_heavy fell from 65.1 to 53.4 deg with 200 fF on the unloaded input
       gate behind Rg (tt, -20 C, 1.98 V, commit d77e360)
     - serious
     - Rg removed, Css on the gate with a wire-load estimate, Rz 17 kohm and
       Cc 30 pF. The gate case gave 44.0 deg at tt, -20 C on commit d77e360
       and 50.1 deg in the CI run of b685f0e
     - loop bench's gate case; row pm_heavy_gate
   * - C10
     - The pass device was sized at ss, 85 C, but drives only 9.40 mA at ss,
       -20 C, and its gate settled at 0.170 V (commit d77e360)
     - serious
     - Sweep rerun at ss, -20 C; 360 um, whose gate settles at 0.198 V
       there (CI run of b685f0e)
     - benches/pass_sweep.sp; row pass_gate_headroom
   * - C11
     - Smaller: nine decks ran on several threads; bgr_loop accepted a
       latched core; the 10 to 1 mA release overshoot (151 mV at ss, 85 C)
       had no row
     - minor
     - One thread in every deck; VREF within 0.7 to 0.9 V at both AC runs of
       bgr_loop; a project row of 200 mV
     - benches; row bgr_stability; row overshoot
   * - E1
     - On the extracted core the reference peaked 3.48% over its level at ss,
       -20 C, 1.98 V (commit a929b28)
     - minor
     - Pull-down raised from 200 to 300 kohm
     - row bgr_wake_peak
   * - E2
     - On the extracted core bgr_line_mismatch read 0.207% at ss, 85 C
       (fresh-clone CI run of commit 2801e92), because the legs' drains sat
       0.24 V apart
     - serious
     - Core legs' drains raised through 33 kohm: 0.073% to 0.123% (commit
       b685f0e)
     - row bgr_line_mismatch

3 Load steps from light load
----------------------------

The design of commit 2eeb39d was read with its waveforms, and each case below
was run on a throw-away copy of that commit with `signoff sim`, bgr_core
extracted, the domain load and a load current that comes on after en. The
figures after the fix are the worst of every corner and both temperature ends
in the CI run of commit 001ef8f on a fresh clone, bgr_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A load step from 0 or 0.1 mA to 10 mA collapses VOUT: 374 mV under
       from 0 mA at tt, 27 C and 691 mV at ff, 85 C, 1.98 V with 1 us edges,
       and below 0 V with a 100 ns edge, because the class-A second stage
       moves the pass gate at 0.4 to 0.9 V/us
     - serious
     - Fast gate driver: a rectified copy of the input pair's current lifts
       out1 and drives the sink class-AB once the pair is steered. With
       1 us edges the dip is at most 146.3 mV (ss, 85 C) and VOUT is back within 2% in
       at most 1.48 us. With 100 ns edges it is 316.6 mV from 0.1 mA and
       449.4 mV (ss, 85 C) from 0 mA, missed and listed in signoff/pending
     - bench step_light, rows step_light_under and step_light_recovery;
       bench step_fast, rows step_fast_under, step_fast_zero_under and
       step_fast_recovery
   * - D2
     - A release from 10 mA to 0 or 0.1 mA overshoots by up to 407 mV
       (ff_rc_high, 85 C) and stays outside 2% for 10 us, because only the
       divider's 25 uA discharges 250 pF
     - serious
     - The overshoot comparator pulls out1 down and starves the sink, so
       xm7 lifts the pass gate. No sink on VOUT. With 1 us edges the
       overshoot is at most 167.8 mV (ff_rc_high, 85 C) and VOUT is back within 2% in at most
       3.31 us. With 100 ns edges it is 446.9 mV and 462.6 mV (tt, 85 C), missed and
       listed
     - bench step_light, rows step_light_over and step_light_release;
       bench step_fast, rows step_fast_over, step_fast_zero_over and
       step_fast_release
   * - S10-1
     - The planned driver only pulled the pass gate down, so at ff, 85 C,
       1.98 V a 10 to 0.1 mA release in 100 ns passes +200 mV
     - serious
     - Two-sided driver as in D1 and D2. The loop bench has a case with
       the undershoot comparator held engaged: at least 50.7 deg (tt, -20 C). A driver
       of detectors coupled to VOUT was tried first and held wake-up back
       (design failure notes, section 5)
     - loop bench, rows pm_engaged, pm_light, pm_heavy, pm_noload,
       pm_heavy_gate
   * - D3
     - A trim code changed with 200 ns of skew between its bits passes
       through codes 31 and 0 and moves VOUT by +30.7 and -32.0 mV (tt,
       27 C, 1 mA, code 16 to 15)
     - minor
     - None yet. It belongs with the slope trim, where rail_ctrl changes:
       hold both codes while en is high, or state when they may change
     - open; slope_trim in signoff/pending

4 Release path of the gate driver
---------------------------------

The landed driver of commit 12acc45 was read with its benches and the CI
figures of commit 001ef8f, and each case below was run on a throw-away copy
with `signoff sim`, bgr_core extracted. The ids are those of that reading and
are distinct from findings R1 and R2 of section 1. The figures after the fix
are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A release from 10 to 0 mA in 1 us overshoots 204.4 mV at seed 1, ss,
       -20 C, 1.62 V, because the overshoot comparator's copy (0.75 by 1 um)
       and threshold (0.95 by 2 um) are small enough that their mismatch sets
       the trip point
     - serious
     - Copies and thresholds at four times their area and the same
       width-to-length ratios, thresholds retuned so the overshoot comparator
       trips at a 13% fall of its copy's current. Over 10 seeds at tt and at
       ss, -20 C the release rises 93.5 mV and the step
       dips 150.7 mV at worst. At the project corner ff_rc_high (-20 C,
       1.62 V), once the benches started from the operating point, two of
       10 seeds had dipped 222.9 and 227.4 mV, where the undershoot
       comparator idled below its knee; its threshold at 1.7 um instead of
       1.8 um keeps it above the knee, and the 10 seeds there dip 147.4 mV
       at worst (design failure notes, section 9)
     - bench step_seeds, rows step_light_over_mismatch and
       step_light_under_mismatch; step_light_under_mismatch_fast at
       ff_rc_high
   * - R2
     - After a 10 to 0 mA release VOUT falls to 1.108 V at seed 1, ss, -20 C,
       and 1.014 V after a 100 ns release (tt, -20 C), because the starved sink
       lets the pass gate park near VIN until VOUT has come back
     - serious
     - The earlier trip of R1 and the shunt of R4, which holds VOUT near 4%
       over its level, so the pass gate settles near its no-load level before
       VOUT comes back. The lowest VOUT after a release, referred to a part
       settled at 1.200 V, is 1.198 V with 1 us edges,
       1.198 V with 100 ns edges and 1.194 V over
       the 10 seeds at ss, -20 C. A gate clamp on a replica of the pass device
       gave the same figures at twice the operating-point time and was removed
       (design failure notes, section 7)
     - benches step_light, step_fast and step_seeds, rows release_dip,
       release_dip_fast and release_dip_mismatch
   * - R3
     - pm_engaged is 43.9 deg with fast transistors and high passives at
       -20 C, 1.98 V, and the Rz and Cc changes that mended it took pm_noload
       to 40.7 and 43.3 deg with slow transistors and low passives at 85 C,
       1.62 V
     - serious
     - Rz 15 kohm with Cc 40 pF, which keeps the zero where 17 kohm and 35 pF
       put it and lowers the 10 mA crossover. pm_engaged is at least
       51.7 deg over every corner at both temperature and supply ends,
       and pm_noload at least 46.8 deg (ff, -20 C, 1.62 V). At the slow,
       low-passive crossing pm_noload is at least 54.1 deg
     - loop bench at both supply ends in signoff/prompt_rail.toml, rows
       pm_noload, pm_engaged, pm_heavy_gate and pm_shunt; the corner
       ss_rc_low in signoff/crossings.toml, rows pm_noload_crossing,
       pm_engaged_crossing and pm_shunt_crossing
   * - R4
     - A release from 10 to 0 mA in 100 ns overshoots 462.6 mV (tt, 85 C),
       because the macro cannot sink current and the pass gate rises through
       Cc
     - serious
     - A shunt on VOUT, a 1:100 NMOS mirror driven class-AB from its own pair
       on fb and vref with a 4:9 ratio, conducts only 3 to 4% over the level.
       It adds 3.9 uA of quiescent current (iq deck at tt) and its own loop
       has at least 65.8 deg. The 100 ns releases rise 184.6 mV (ss, 85 C)
       at worst. It is off at rest (row shunt_rest, and shunt_rest_mismatch
       over 10 seeds at tt and ss). It is armed only while fb is no more than
       40 to 80 mV below vref, since at wake-up the leap of VOUT, coupled through its
       0.5 pF into the drive node, had turned it on for about 0.15 us, at
       17.0 mA (ff, 85 C); armed, it carries 2.6 nA through a wake-up, its
       current at rest (design failure notes, section 6)
     - bench step_fast, rows step_fast_over and step_fast_zero_over; loop
       bench, row pm_shunt; benches wake_light and step_seeds, rows
       shunt_wake, shunt_rest and shunt_rest_mismatch
   * - R5
     - Where python3 is the distribution's own and marked externally
       managed, `make deps` stops with "error: externally-managed-environment"
     - minor
     - `make deps` installs into a virtual environment under build/ whose
       bin folder leads PATH in every recipe, and .ci/run installs
       python3-venv
     - `make sim` on fresh clones of commits ee16d3b and eaa5555 with PATH
       holding only the system's python3, exit 0 (README, section 4)

5 Not a fault
-------------

The claim that the 20-seed rows run at every corner was checked against the
sign-off tool's rules: a row with samples and no corners runs at the typical
corner only.
