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
       vout_high_mismatch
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
     - rows logic_setup_slack, logic_hold_slack (flow not built yet, listed in
       signoff/pending)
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
     - bgr_core layout not built yet; listed in signoff/pending

2 Not a fault
-------------

The claim that the 20-seed rows run at every corner was checked against the
sign-off tool's rules: a row with samples and no corners runs at the typical
corner only.
