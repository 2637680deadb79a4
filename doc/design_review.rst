Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a
failing case that they worked through by hand, with its severity, the fix that was taken and the test or
run that covers it. S1 and S2 come from a second reading of the plan. Where a part is not built yet the
row says so. Measured figures in the fix column of the first table come from revision 1's schematic, in the
signoff run of commit 8c23c9f. The README's results table gives today's figures, from the extracted leaves.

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
       tt against a V_rel of 1.64 V, at most 1.96 V at weak_hot). That loop ran a small limit cycle, and revision 2
       replaced the weak path with a regulator of its own (D2, D5 to D9).
     - pulse_peak; project rows stair_peak and stair_level (stability bench, every corner); loop_ripple
   * - S2
     - The GATE net from INV3 to the slices had no resistance in any netlist, so a passing peak could hide
       0.2 to 0.5 V.
     - serious
     - Hand-computed GATE bus, gate poly and trigger supply-feed resistors in jalon_clamp.sp. The GATE
       route has a budget of 2 Ohm (1.50 Ohm computed) and adds 8.6 ps to turn-on at tt.
     - hbm_peak, pulse_peak; project row gate_route_skew (30 ps, every corner); the route budget test in
       the netlist tests

Second review
-------------

Revision 1 was run at the five corners, at the crossings and on cases outside its own benches, which gave
D1 to D4. The plan's revision 2 was then read by a reviewer who had no part in it, by hand, which gave D5
to D11. The covering run of each is named in the last column, and the figures it gave are in the README's
results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - HBM at 0.1 to 0.35 kV at weak_cold: the tail loop relaxes and re-fires, and the rail reaches 3.27 to
       3.29 V against 2.34 V at 2 kV.
     - serious
     - The tail loop is replaced by a regulator of its own (revision 2).
     - project row hbm_levels (hbm_levels bench at 0.1, 0.25, 0.5 and 1 kV, every corner)
   * - D2
     - The loop through RC has a pole near 3.4 MHz and an integrator at GATE with about 500 of gain
       between them, so it runs a 12.5 ns limit cycle (loop_ripple 0.218 V at weak_cold).
     - serious
     - The latch lets go before TRIG moves, and the regulator holds the tail with its own sense.
     - loop_ripple (stability bench, every corner, and the crossings table); project row loop_pm
   * - D3
     - The release bench's 1 Ohm took most of the event at weak_cold, so the trigger never fired and the
       row passed without the latch being set.
     - serious
     - The release bench feeds the rail through 1 Ohm and 5 nH.
     - project row release_fired (release.gate_peak_v at least 1 V, every corner, 10 seeds)
   * - D4
     - The stretch row ramp200_current had no reason for its fixed ramp, so it went unmeasured and a
       stand-in was built.
     - moderate
     - Reason added in the lock; the stand-in and its pending row are gone.
     - ramp200_current, measured by signoff at every corner
   * - D5
     - INV_FB tripped 0.05 to 0.19 V above INV1, which left a band of RC where the loop through M_FB, INV1
       to INV3 and GATE stayed closed in the tail.
     - serious
     - INV_FB trips at least 20 mV below INV1, so the latch lets go first; V_rel re-centred.
     - project row trip_order (hold bench, every corner, 10 seeds); trigger_stage leaf row trip_gap_v
   * - D6
     - A regulator that is off on a 1.32 V rail yet out-sources INV3's NMOS has no room below V_rel at
       strong_hot.
     - serious
     - V_reg is set on its own, 1.40 to 1.95 V, with a gain stage for a sharp turn-on. No second timer.
     - project row v_reg (hold bench, every corner, 10 seeds); hbm_levels; stair_level
   * - D7
     - A divider of several megohms against 0.1 to 0.3 pF of input puts a 30 to 250 ns pole on the tap.
     - serious
     - A cap_cmim across each leg in the inverse ratio of its resistance.
     - loop_pm; hbm_levels at 0.1 kV; driver leaf row tap_flat_pct (within 5 % to 100 MHz)
   * - D8
     - Release_current reads the rise above the settled current, so it cannot bound the regulator's
       standing current, and a copy of M_FB's divider alone fails idd_tt.
     - serious
     - Latch and regulator at most 0.3 uA at 1.2 V, 27 C, tt and 5 uA at strong_hot.
     - idd_tt, leak_hot
   * - D9
     - The plan put the rail's pole at the array's gm over 20 pF. Opened at GATE the rail is fed by a
       current source, so its pole is (g_DS + 1/R_source) / C_rail, about 35 MHz at 20 mA.
     - moderate
     - The loop is treated as a PI controller around an integrating plant, with C_F plus C_GD as the
       proportional path and the regulator's effective gm under about 20 mS. Hand calculation in the
       design notes (Tail loop).
     - project row loop_pm (AC loop gain by Tian's method at 20 mA, 0.5 A and 1 A, every corner)
   * - D10
     - The bus floor plan had 9 um TopMetal2 fingers 2 um apart over 116 um, against 5 um beside lines wider
       than 5 um over a run above 50 um.
     - moderate
     - 6 um fingers 5 um apart, wiring resistance recomputed from the drawn slice's counts, our own rule
       script run on the bus rectangles.
     - make rules (in make test); tests/test_layout_rules.py; hbm_peak and pulse_peak with 16 extracted slices
   * - D11
     - The array floor plan, C_F and INV3 alone pass the 15,000 um2 area budget.
     - moderate
     - Budget about 22,000 um2.
     - leaf areas in the README

Third review
------------

Revision 2 was run on its extracted leaves (the clean-clone run of commit 4cfea84, and single runs of the
stability and ramp200 decks at strong_hot with the inner nodes written out), which gave E1 to E6. The plan's
revision 3 was then read by a reviewer who had no part in it, hunting faults at limits, errors and mode
changes, by hand, which gave E7 to E10. Revision 3 is built on these fixes, and the figures of each covering
row are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Staircase at strong_hot, step from 1 A to 0.5 A: the full-gate rail sits 75 mV under V_rel, M_FB and
       R_T are nearly balanced and RC creeps for 150 ns before the latch lets go, so the rail climbs
       to V_reg inside the measured window (loop_ripple 0.132 V). The same creep moves the TLP points
       under 1 A.
     - serious
     - The regulator's latch enable (RSTN) switches M_FB's source off while the rail is below V_reg, and
       a PMOS pair pulls RC up while the clamp is armed and the latch disabled, so the hand-over starts
       at the step and ends without a creep.
     - loop_ripple; tlp_settled; project row handover (at most 50 ns, every corner)
   * - E2
     - Same run, step from 0.5 A to 0.2 A: C_F moves GATE by 0.3 of the rail's fall, the rail dips to
       0.95 V and MRN takes about 300 ns to bring it back.
     - serious
     - The gain stage is disabled while disarmed and switched fully off by a dip, so MRN gets the whole
       REGN swing. The rail's fastest climb is printed by the stability bench (stair_climb_v_per_us).
     - loop_ripple at every corner
   * - E3
     - On a 1.32 V rail at strong_hot the gain stage's output sits at 0.8 V, MR conducts and MRN has
       0.8 V of drive. Idle current 4.37 uA at strong_hot and 0.28 uA at tt.
     - serious
     - The gain stage's foot is switched by the arming flag, so REGN sits at the rail without an event,
       MR is off and MRN at full drive.
     - project row reg_off (ramp bench, every corner and seed); idd_tt; leak_hot
   * - E4
     - 200 ns ramp at strong_hot: C_F and C_GD lift GATE to 0.57 V and the pull-downs sink less than the
       40 uA needed (7.81 mA against the stretch row's 1 mA).
     - serious
     - MOFF (20 um, gate on ARMB) holds GATE down while disarmed, and a cap from VDD to ARMB makes ARMB
       follow the rail from 0 V.
     - ramp200_current at every corner
   * - E5
     - With 1 nF on the rail loop_pm falls to 31 degrees at weak_cold, and the datasheet rates the clamp for
       200 pF.
     - serious
     - The regulator's gm at its balance is 4 to 32 uS, so its zero lies at 0.1 to 0.8 MHz (design notes,
       tail loop).
     - project row loop_pm_1n (at least 45 degrees, every corner); the datasheet's rating
   * - E6
     - The loop bench ran 20 mA, 0.5 A and 1 A, but the HBM tail passes through 5 mA.
     - moderate
     - The loop bench runs 5 mA, 20 mA, 0.5 A and 1 A.
     - loop_pm, loop_pm_1n
   * - E7
     - With the reset, hold_window reads the higher of M_FB's own release level and V_reg, so an M_FB that
       holds at 1.2 V would pass it.
     - serious
     - M_FB's own release level is measured with the latch enable held on, on a lone rc_timer and
       trigger_stage in the hold deck.
     - project row v_rel_fb (1.32 to 2.0 V, every corner and seed)
   * - E8
     - Off at 1.32 V with a sharp transition needs the lowest V_reg near 1.52 V, and revision 2's spread of
       0.49 V then puts the highest above 1.95 V.
     - serious
     - Off at 1.32 V no longer rests on the gain stage's transition, because the flag disables the stage
       without an event. After an event the flag clears once the rail is below V_reg with GATE down, so
       V_reg needs only to lie above 1.32 V with margin, and MS was sized for the window.
     - v_reg; reg_off; stair_level
   * - E9
     - A stiff supply rising slowly to 1.45 V with no event draws 63 uA at strong_hot in revision 2, and a
       seed with V_reg under 1.45 V would hold the supply.
     - serious
     - The regulator is armed only by TRIG, through a flag cleared by the rail below V_reg with GATE down.
       No timer. It comes up disarmed on every power-up.
     - project row overshoot_current (1.32 V to 1.45 V over 1 us, held 10 us, at most 20 uA, every corner)
   * - E10
     - At 5 mA with 1 nF the crossover falls to about 4.5 MHz, onto revision 2's regulator zero, and the gain
       stage's 4 MHz pole takes the margin to 24 to 42 degrees.
     - serious
     - Zero at 0.1 to 0.8 MHz. The gain stage's load is about 145 kOhm, a quarter of revision 2's.
     - loop_pm and loop_pm_1n at 5 mA
