Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a
failing case that they worked through by hand, with its severity, the fix that was taken and the test or
run that covers it. S1 and S2 come from a second reading of the plan. Where a part is not built yet the
row says so. Measured figures in the fix column come from the schematic, in the signoff run whose results
table is in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain long M_FB against R_T loses 2.5 times in strength from -40 C to 125 C while rppd moves 3 %,
       so V_rel spreads from about 1.3 V (strong_cold) to 2.2 to 2.6 V (weak_hot).
     - serious
     - M_FB gets an onset set by thresholds (see the trigger notes in design_notes.rst).
     - hold bench, project row hold_window at every corner
   * - R2
     - The turn-on budget assumed a slow rail. The network's di/dt is 0.27 A/ns, so the rail passes 1 V
       at 0.4 ns rising about 5 V/ns and reaches 3.3 V some 0.35 ns later.
     - serious
     - GATE at 1.2 V within 0.3 ns of the rail passing 1 V. INV3's PMOS sized by gate charge, 10 ps
       steps over the first 2 ns.
     - hbm_peak at every corner; hbm prints gate_delay_ns
   * - R3
     - INV1 tripping at 0.35 to 0.45 of the rail works in weak inversion and leaves TRIG nanoseconds late.
     - serious
     - INV1 trips near half the rail with a PMOS of about 3 mA at V_SG = 2 V.
     - hbm prints trig_delay_ns; ramp200_current (stretch)
   * - R4
     - Below V_rel with current still flowing the clamp regulates through a loop of gain near a thousand
       with three inverter delays, and the plan had no stability row.
     - serious
     - GATE's fall as the loop's dominant pole; hbm and pulse run to 1.5 us and take the peak over the
       whole run; locked stability row.
     - loop_ripple (stability bench, every corner)
   * - R5
     - The 100 pF, 1.5 kOhm, 7.5 uH network gives 8.6 ns into a short and never tests the 2 ns end.
     - serious
     - hbm measures its own rise into a short; hbm_fast cuts the series inductance for 2 ns.
     - hbm_short_rise (2 to 10 ns); hbm_fast_peak (stretch)
   * - R6
     - Extraction is capacitance only, so 0.3 to 0.47 V of slice and bus drop never reaches peak_v.
     - serious
     - jalon_clamp.sp places hand-computed slice and bus resistance with the metals' TC1.
     - hbm_peak, pulse_peak
   * - R7
     - 5000 um of clamp width carries 0.8 to 1.18 A at 2.5 V and weak_hot, short of 1.22 A.
     - serious
     - 6000 to 8000 um of width.
     - hbm_peak at weak_hot, pulse_peak
   * - R8
     - The release bench's 1 Ohm sags a latched rail to about 1.1 V and hides a V_rel below 1.32 V.
     - serious
     - V_rel measured directly from a stiff source.
     - hold bench, hold_window
   * - R9
     - CI's CPU: about 175 runs of a 500-finger array, and a planted fault on the release row reruns 50.
     - serious
     - The circuit fault is aimed at idd_tt (one run). The release event starts at 3 us and the run ends
       5.2 us later. CPU per bench is recorded.
     - fault on idd_tt; CPU table in README.md
   * - R10
     - At strong_hot the array leaks 9 to 12 uA, so a total-current reading of the release row would
       fail on leakage alone.
     - serious
     - release.iclamp_ua is the rise above the settled pre-event current; leak_hot holds the leakage.
     - release_current, leak_hot
   * - S1
     - With M_FB's gate on TRIG, a 1 A pulse that settles below V_rel regulates near twice V_rel, and a
       slow GATE fall cannot hold 1 A for 1 us and still release within 5 us.
     - serious
     - M_FB is driven by its own inverter on RC (INV_FB) with a higher trip than INV1, and a weak
       regulating path holds GATE inside the loop. The rail settles near V_rel (1.71 V on the 20 mA step at
       tt against a V_rel of 1.64 V, at most 1.96 V at weak_hot). The loop still runs a small limit cycle, which is open.
     - pulse_peak; project rows stair_peak and stair_level (stability bench, every corner); loop_ripple,
       still missed and listed in signoff/pending
   * - S2
     - The GATE net from INV3 to the slices had no resistance in any netlist, so a passing peak could hide
       0.2 to 0.5 V.
     - serious
     - Hand-computed GATE bus, gate poly and trigger supply-feed resistors in jalon_clamp.sp. The GATE
       route has a budget of 2 Ohm (1.50 Ohm computed) and adds 8.6 ps to turn-on at tt.
     - hbm_peak, pulse_peak; project row gate_route_skew (30 ps, every corner); the route budget test in
       the netlist tests
