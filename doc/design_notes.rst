Design notes
============

These notes keep every design failure met while building the clamp, with its cause and the fix taken.
Figures are from the schematic (junction areas from the kit's MOS wrapper, hand-computed wiring), run with
``signoff sim signoff/jalon_clamp.toml BENCH --corner CORNER``, unless a note says otherwise. Since the leaves
were drawn, the same command simulates their extracted netlists, and the notes from the layout on say so.

Trigger
-------

**Release level, the two onset options.** M_FB needs an onset set by thresholds (review finding R1). Both
first cuts were built and run on the hold bench. The table gives v_rel in volts.

.. list-table::
   :header-rows: 1

   * - M_FB onset
     - tt
     - weak_cold
     - weak_hot
     - strong_cold
     - strong_hot
   * - (a) 10u/1u over a diode-connected 40u/1u NMOS
     - 1.639
     - 1.901
     - 1.595
     - 1.593
     - 1.279
   * - (a) 5u/1u over a diode-connected 40u/1u NMOS
     - 1.719
     - 2.012
     - 1.698
     - 1.659
     - 1.361
   * - (b) gate on 0.6 of HOLD, 3u/2u, first INV_FB
     - 1.946
     - 2.123
     - 2.208
     - 1.769
     - 1.745
   * - (b) gate on 0.78 of HOLD, 2u/3u, final INV_FB (kept)
     - 1.642
     - 1.804
     - 1.840
     - 1.484
     - 1.430

Option (a) lands near the middle of the window at strong_cold and weak_hot, but only because its stacked
onset trades process against temperature there. At weak_cold against strong_hot the same sizing spreads by
0.62 to 0.65 V, so no centring fits the 1.32 V to 2.0 V window. Option (b) keeps M_FB's gate near its
zero-temperature-coefficient bias at release (1.0 to 1.1 V), so its spread is set by process and the rppd
corner alone (0.41 V), and it moves with process the same way as the clamp array. We kept (b).

**INV_FB tripped below INV1 at the weak corners.** The first INV_FB (8u PMOS, 0.5u NMOS at minimum length)
tripped at 0.69 V against INV1's 0.76 V at weak_cold, because the 200 kOhm divider loaded its weak PMOS. The
latch then let go as soon as GATE started to move. The fix was a 16u PMOS, a 0.5u/2u NMOS and a divider of
about 1.1 MOhm, which put INV_FB's trip 0.07 to 0.25 V above INV1's (0.05 to 0.19 V once INV1's NMOS was halved, below).

**The hold source blurred v_rel.** Through 0.2 Ohm the array's current let the regulating loop bounce the rail
by about 0.2 V at weak_cold, and v_rel moved non-monotonically with sizing. The hold bench now uses 0.1 Ohm,
which agrees with 0.02 Ohm to 1 mV.

**A fast sweep read v_rel low.** The trigger slows down near its release point, so a 20 us sweep read 13 mV
low. The sweep now takes 200 us and is within about 2 mV of a 600 us sweep.

**The hold bench took half of CI's CPU.** With the regulator's up-sweep added, one hold run took 85 to 94 s
and its 50 runs about 70 CPU-minutes of the 146 in the whole run. The sweep now runs at 15 mV/us (100 us
down, 70 us up). Against 7.5 mV/us, at tt and strong_hot with two seeds each on the extracted leaves, v_rel reads 2 to 3 mV lower,
v_reg 4 to 7 mV higher and trip_gap_v 0.3 mV lower, all far inside their margins.

Regulating loop
---------------

**The latch let go in the HBM tail and re-fired by dV/dt.** In the first cut V_rel was about 1.7 V at tt. At
80 ns the rail fell through it with 0.7 A still flowing, TRIG fell, GATE followed, the rail ran up at about
15 V/ns and the trigger fired again at 167 ns, giving a peak of 3.36 V at tt (the first-nanosecond peak was
3.0 V).

**A slow GATE fall let the 1 A pulse run away.** With INV3's NMOS cut to 0.5u/4u the HBM peak at tt fell to
3.02 V, but on the 1 A pulse the rail (1.74 V with full gate) sat at V_rel, the latch let go, and with GATE
drooping nothing re-latched, so the rail reached 8.7 V in 1 us. This is the failing case S1 of the design
review. Lowering V_rel to 1.43 to 1.84 V (the kept option above) keeps the latch on through the 1 A pulse at
every corner.

**The loop relaxed between latch and release.** Once V_rel was low enough to hold the 1 A pulse, the
staircase's lower steps showed a relaxation: TRIG fell through INV2's trip, INV3 emptied GATE, the rail ran up,
and the trigger fired again by dV/dt, so the lower steps relaxed rather than settled. The cause is
a loop with two integrators (the RC node and GATE) and INV2 and INV3 acting as a comparator between them. The
fix was a weak regulating path beside INV3: a low-trip inverter on TRIG drives a 10 um PMOS from VDD to GATE,
and INV2's trip was raised with a 400 um PMOS so that INV3 stays off inside the loop. An 8 um path fell back
into relaxation at weak_cold, and a 12 um path raised the ripple.

**A 4.5 pF capacitor from VDD to GATE sets the dominant pole.** With the array working into the rail, the
capacitor makes GATE the integrator of the regulating path's current. More capacitance lifted GATE on the
200 ns power-up ramp at strong_hot.

**INV2's wide PMOS coupled TRIG up on a power-up ramp.** Its gate capacitance pulled TRIG towards the rail as
it rose, and a power-up ramp fired the trigger. A 12.6 kOhm rppd load on TRIG holds it down. The load costs
nothing on a powered rail, because TRIG is then low, and it also lowers INV1's gain inside the loop.

**Turn-on was slow with a small INV2 NMOS.** INV3's 2000 um PMOS couples DRV up with the rail, so in the first
nanosecond INV2's NMOS has to pull DRV down against that charge. Below 200 um the gate reached 1.2 V late.

**The regulating level sat above 2.0 V at weak_hot.** On the staircase's 20 mA step the rail settled at
2.011 V at weak_hot against a release level of 1.840 V. On the latched branch the rail minus RC equals 50 kOhm
times M_FB's current. The latch releases where that difference falls to INV_FB's threshold, while the loop
regulates where it equals the V_SG that INV1 needs to lift the loaded TRIG to the regulating path's trip. The
gap between the two is divided by how fast M_FB's current rises with the rail, which is about three times lower
hot than cold, so the hot corners sat 0.14 to 0.17 V above V_rel. INV1's NMOS went from 8 um to 4 um, which
lowers the V_SG it needs at every corner and leaves V_rel where it was, because INV1 only sees RC. The level
at weak_hot fell to 1.961 V. INV_FB's trip now sits 0.05 to 0.19 V above INV1's, tightest at weak_cold.

**loop_ripple is still missed.** The staircase still leaves a limit cycle of about 12.5 ns on the lower steps
(tt, run ``signoff sim signoff/jalon_clamp.toml stability --corner tt``), with swings of 0.114 V at tt,
0.218 V at weak_cold, 0.142 V at weak_hot, 0.101 V at strong_hot and 0.039 V at strong_cold against 0.1 V
(schematic, from the whole signoff run recorded in the README). The attempts that did not meet the row are kept here.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - A faster GATE fall through a wider INV3 NMOS
     - Did not bring the ripple under 0.1 V at every corner.
   * - Weaker INV3 NMOS variants
     - The 1 A pulse ran away as described above.
   * - Miller capacitor of 1 pF from GATE to DRV
     - Did not bring the ripple under 0.1 V at every corner.
   * - A 3 pF pole on DRV
     - The power-up ramps coupled through it and fired the clamp (ramp200 peaks of 36 to 193 mA).
   * - The VDD to GATE capacitor alone, without the regulating path
     - The relaxation remained on the lower steps.
   * - A 10 pF VDD to GATE capacitor with a weak pull-down NMOS
     - A long weak pull-down never emptied GATE, so the clamp did not release on the 1.32 V rail.
   * - A small keeper on GATE
     - Did not bring the ripple under 0.1 V at every corner.
   * - The weak regulating path at 8, 10 and 12 um
     - 10 um is kept (worst ripple 0.235 V at weak_cold, 0.218 V after INV1's NMOS was halved). 8 um relaxed at weak_cold, 12 um raised the ripple.

Revision 2 replaced this loop (below), and the table above is kept as the record of revision 1.

Regulator of revision 2
-----------------------

The regulator senses the rail on its own divider and drives GATE, and the latch only decides whether the event
is still on. Figures are from ``signoff sim signoff/jalon_clamp.toml stability`` and ``hold`` at the five
corners, nominal unless seeds are named.

**INV3's NMOS alone could not recover the rail after a current step.** The first regulator had one 8 um PMOS
against a 1u/2u INV3 NMOS. On the step from 0.5 A to 0.2 A GATE must fall by about 0.3 V, but the proportional
path moves it by only 0.3 of the rail's change, so the rail fell to 1.0 V. With its gate on a 1.0 V rail the NMOS
carries a few uA, and the rail took 750 ns to climb back (swing 0.31 to 0.40 V at tt). A 1u/0.45u NMOS settled
every step (worst 4 mV) but climbed at about 20 V/us after the latch let go and overshot by 0.3 V. We kept the
1u/2u NMOS and added a small NMOS (MRN) from GATE to VSS on the gain stage's output. It conducts only while the
rail is below V_reg, so the climb slows down as the rail nears V_reg, and every step settles. With the kept 6 um MRN the climb after
release peaks at 10.3 V/us at tt (1.42 V to 1.87 V), and the recovery from the deepest dip (1.0 V, the step
from 0.5 A to 0.2 A) at 12.1 V/us, against the architecture's 10 V/us. Neither fired the trigger.

**The tap of the divider read low for microseconds.** With 0.6 and 0.4 pF across the legs the tap sat at 0.54 of
the rail instead of 0.6 through the whole staircase, and the rail regulated 0.2 V above v_reg. The rhigh bodies
(about 27 fF a unit) and MS's gate load the tap, and the divider settles with (R1 || R2)(C1 + C2), about 7 us.
The caps went to 1.84 pF (bottom) and 2.97 pF (top, trimmed on a step from 0 V), which keeps the tap within 2 %
of its DC ratio from 20 ns on.

**rhigh in the gain stage's load spread V_reg.** rhigh moves from 0.66 to 1.6 MOhm over the five corners, and
with it the current MS must sink at V_reg, so V_reg spanned 1.44 to 1.95 V. An rppd load (45 to 57 kOhm for
the same 100 um over the corners) and MS at the bias where its corners spread least gave 1.431 to 1.920 V on 10
seeds at each of the five corners.

**A diode at the divider's foot was tried and dropped.** It cut the spread of V_reg to 0.32 V on the slow
sweep, but on an unpowered rail the foot charges through megohms for about a microsecond, so the tap read low
and the staircase settled near 3 V.

**The latch let go inside a measured window at strong_hot.** On the 0.5 A step the latched rail sat at 1.41 V,
50 mV under V_rel, and M_FB took 200 ns to let go, which put the hand-over in the window (ripple 0.20 V). The
latch divider's top leg went from 130 to 138 um, which raises V_rel by about 40 mV.

**loop_ripple misses on the extracted leaves.** On the schematic with MRN the row was met at every corner
(worst 0.080 V at strong_hot). With all four leaves extracted and the driver compacted (the clean-clone run of
commit 9d34142) it reads 0.132 V at strong_hot and 0.109 V at weak_hot (0.080 V weak_cold, 0.065 V strong_cold,
0.055 V tt), while loop_pm stays at 110 to 113 degrees, so this is no limit cycle. A waveform of the strong_hot
run shows where it comes from. On the 0.5 A step the array at full gate holds the rail at 1.407 V, only about
75 mV below V_rel, so R_T lifts RC slowly against M_FB and TRIG falls only 190 ns into the step. The regulator
then takes over, the rail rises to 1.566 V and settles towards 1.533 V inside the 200 ns window that the row
reads. On the next step (0.2 A) the rail dips to 0.92 V before MRN has pulled GATE down, overshoots to 1.57 V
and still swings by 0.0999 V inside the window. The three attempts on the new structure are the three pull-downs
above (INV3's NMOS at 1u/2u, at 1u/0.45u, and MRN), and the row stays in signoff/pending with its figure. A fix
would have to shorten the hand-over near V_rel, for example with a release that does not slow down as the rail
nears V_rel, and that is left open.

**TLP points below 1 A are not quasi-static.** The tlp bench (ten 100 ns pulses from 0.1 to 2 A, extracted
leaves, ``signoff sim signoff/jalon_clamp.toml tlp`` at tt and weak_hot on commit bc8c57b) finds 4 points at tt
(0.12 to 0.61 A) and 3 at weak_hot (0.12 to 0.41 A) whose rail moves by more than 5 % over the 70 to 90 %
window, 77 to 149 mV at tt. It is the hand-over of the loop_ripple note in another form. At those currents the
array at full gate holds the rail close to V_rel, so M_FB cannot hold RC low and TRIG falls 25 to 55 ns into
the pulse. The regulator then lowers GATE slowly and the rail climbs towards V_reg through the window. A
waveform at tt shows a drift and no limit cycle, and the same deck with its levels in falling order gave the
same points within 3.1 mV. From 1.2 A up the top is flat. The row tlp_settled stays in signoff/pending, and
the fix is the same as for loop_ripple, a hand-over that ends before the window.

**More decoupling on the rail lowers the loop's margin.** With the core load of the loop bench raised from
20 pF to 1 nF, loop_pm at 20 mA falls from 112.6 to 31.4 degrees at weak_cold (47.3 at tt, 71.6 at
strong_hot; 110 degrees or more at 200 pF), because the rail's capacitance moves the crossover at 20 mA from
341 MHz down to 8.4 MHz, towards the regulator's zero (``signoff sim signoff/jalon_clamp.toml loop --corner
weak_cold,strong_hot,tt --at cload=20p,200p,1n`` on commit 6ad70a7, extracted leaves). The specification's
load is 20 pF, so no row misses, and the datasheet rates the clamp for up to 200 pF at its pins. A larger
decoupling needs the regulator's zero moved down first.

Tail control of revision 3
--------------------------

Revision 2's latch let go late, its regulator was half on at 1.32 V and its loop lost its margin with a
decoupled rail (third review, E1 to E10). Revision 3 keeps the latch, the regulator with its compensated
divider and C_F as the proportional path, and adds three things. An arming flag (ARM) is set by TRIG and
cleared once the rail is below V_reg with GATE down, and the gain stage's foot is switched by it, so without an
event REGN sits at the rail, MR is off and MRN and MOFF hold GATE down. The regulator's latch enable (RSTN)
switches M_FB's source off while the rail is below V_reg. While the clamp is armed and the latch is disabled, a
PMOS pair pulls RC up beside R_T. Figures are from ``signoff sim signoff/jalon_clamp.toml BENCH --corner CORNER
--schematic`` on the sizings named, and the README gives the extracted figures of the final sizing.

**The flag came up half set on a power-up ramp.** With weak PMOS on both sides of the latch, ARM and ARMB
followed the rail together and resolved only at about 1 V, with ARM high. GATE, coupled up by C_F, reached
0.6 V before MOFF acted, and ramp200_current read 1.33 mA at tt. MPA is now a normal 1u/0.5u PMOS, so ARMB
follows the rail and MNB holds ARM down, and an 8 by 8 um cap_cmim from VDD to ARMB lifts ARMB before any MOS
conducts. MOFF went from 4 to 20 um. ramp200_current then read 0.19 mA at tt and 0.23 mA at strong_hot.

**A single load resistor left a wide, slow regulator.** With one 100 kOhm load and MS at 2u/2u, REGN moved
only about 1 V for each volt of the rail, so after each current step the rail crept up to V_reg for 300 ns and
loop_ripple read 0.152 V at tt. The load was split into two taps, with MR on the upper one (REGP) and MRN on
REGN, so near V_reg both sit close to their thresholds and a large error turns one of them fully on. The
ripple fell to 0.019 to 0.124 V. MRN went from 4u/1u to 8u/1u and then to 4u/0.5u, and the load from about
575 to 145 kOhm with MS doubled, which lifts REGN's pole. The worst ripple fell to 0.049 V at strong_hot.

**The reset released the latch in the middle of the regulator's range.** The first reset was REGN through two
inverters tripping at half the rail. On the staircase's 1 A step at tt, REGN sat near its balance at 0.89 V, the
reset came on and TRIG fell 50 ns into the step. Its first inverter now has a wide NMOS against a weak PMOS, so
its trip sits just above REGN's balance.

**A reset on M_FB's gate was too slow to let the latch catch.** M_FB's gate charges through the HOLD divider
in 5 to 9 ns. On the staircase's 1 A step, whose 10 ns edge keeps the full-gate rail under V_reg for about
9 ns, the reset was on until then and FBG rose only afterwards. RC had risen meanwhile, and the latch did not
hold (TRIG fell 28 to 52 ns into the step at the five corners). The reset now switches M_FB's source through XMLE (4u/0.5u), so FBG follows HOLD from
the event's start and M_FB acts as soon as the enable rises. This raised M_FB's own release level by about
45 mV (v_rel_fb 1.71 to 1.73 V at tt). The enable's trip was raised once, which let the latch catch but
stretched the hand-over at strong_hot to 116 ns, so it went back.

**RC crept near its trip during the hand-over.** With the latch disabled, R_T alone lifts RC, and where the
latch had half caught RC creeps from about 0.6 V to INV1's trip: handover read 55 ns at tt and 64 ns at
strong_hot. The PMOS pair (XMPU1 on ARMB, XMPU2 on RSTN, 1u/0.5u each) pulls RC up while the clamp is armed and
the latch disabled, and handover reads 20 to 44 ns at the five corners. It cannot act on a powered rail
without an event, where ARMB is high, and in an event it is on only until RSTN rises. On the extracted leaves
handover reads 20 to 47 ns at the five corners and 53.6 ns at the crossing sf_wcs_hot (doc/crossings.rst).
A pair of 2u/0.5u shortened it there from 43 to 37 ns on the schematic, but stretched the hand-over at
strong_hot to 71 ns, because the stronger pull-up on the staircase's slow first edge left the latch half set,
so 1u/0.5u stays and the crossing is listed.

**V_reg fell under 1.40 V at strong_hot.** Doubling MS to 4.4u/4u with the smaller load put v_reg at 1.35 to
1.38 V at strong_hot on 10 seeds. At 3.6u it read 1.47 to 1.50 V there, but the staircase's 20 mA level at
weak_cold rose to 1.997 V against stair_level's 2.0 V. MS is 3.9u/4u, with v_reg 1.416 to 1.837 V and the
20 mA level at most 1.967 V over the corners and seeds.

**The loop bench's operating point came out disarmed.** The flag is a latch, so the operating point can land
on either state. The bench steers it with .nodeset and checks that ARM is up, and at weak_cold only a guess of
the rail near its V_reg of about 1.9 V lands on the armed state. The bench now tries 1.7, 1.9 and 1.5 V in turn.

**The latch sets only where the rail passes V_reg early.** The latch enable rises once the rail is above
V_reg, and M_FB must then catch RC before the timer has lifted it towards INV1's trip. In a 2 kV discharge
into 20 pF the array at full gate holds the rail near or under V_reg for the first 20 ns at tt, so the
enable rises late and TRIG falls about 25 ns into the event (hbm bench at tt, extracted leaves, inner nodes
written out). The armed regulator then holds GATE at the rail while the rail is above V_reg and regulates
it once the current has fallen, so the clamp stays on and the peaks are those of the README. The hold bench
therefore sets the latch with a 1 ns edge to 2.5 V, where the rail passes V_reg within a nanosecond. On its
earlier 5 ns edge the latch did not set at tt on the extracted leaves, and the combined release level could
not be read at the weak corners.

**tlp_settled misses at 0.1 and 0.2 A.** At these currents the full-gate rail lies 0.7 to 0.85 V under V_reg,
so the hand-over starts with the pulse and the rail then climbs to V_reg at MRN's current over C_F and C_GD,
about 8 V/us at weak_hot. It is still climbing in the 70 to 90 % window of a 100 ns pulse: one point at tt
(0.1 A, 98 mV) and two at weak_hot (0.1 and 0.2 A, 151 and 101 mV) swing by more than 5 %. An MRN of 8u/0.5u
settled the point at tt and one at weak_hot, but its climb reached 49 V/us at weak_cold, stair_level reached
1.995 V at weak_hot and the loop bench's operating point failed at weak_cold with 1 nF. A third attempt at
6u/0.5u also settled the point at tt and left one at weak_hot, with the climb at 39 V/us, stair_level at
1.983 V on the schematic (the extracted leaves read about 0.03 V higher) and the same operating-point
failure, so 4u/0.5u stays. All three ran on the schematic at the five corners (tlp, stability and loop).
The architecture bounds the climb at 10 V/us, and at that rate the 0.85 V climb at weak_hot takes 85 ns,
longer than a pulse's 70 % point, so the row is listed as missed.

Tail loop of revision 3
-----------------------

The loop is the one below, with revision 3's regulator. The array figures come from an operating point of the
array alone at each corner's regulating level (1.72 V at tt, 1.90 V at weak_cold, 1.52 V at strong_hot), with
the gate set for the current. gm_R is the slope of the regulator's current into GATE (held at 0.8 V) against the
rail at its balance, with the flag armed. C_k is 6.1 pF and C_G about 20 pF, so k is 0.30, and C_rail is
24 pF with the specification's load or 1.004 nF with 1 nF. The crossover is k gm / (2 pi C_rail) and the zero
gm_R / (2 pi C_k).

.. list-table::
   :header-rows: 1

   * - corner
     - gm at 5 mA, 20 mA, 0.5 A, 1 A (S)
     - crossover, 20 pF (MHz)
     - crossover, 1 nF (MHz)
     - gm_R (uS)
     - zero (MHz)
   * - tt
     - 0.090, 0.226, 1.21, 1.45
     - 179, 450, 2400, 2900
     - 4.3, 10.7, 58, 69
     - 14.9
     - 0.39
   * - weak_cold
     - 0.102, 0.248, 1.31, 1.54
     - 203, 493, 2610, 3060
     - 4.9, 11.8, 62, 73
     - 4.5
     - 0.12
   * - strong_hot
     - 0.073, 0.188, 1.02, 1.23
     - 145, 374, 2030, 2450
     - 3.5, 8.9, 49, 59
     - 29.8
     - 0.78

The zero lies at least 4.5 times under the lowest crossover (5 mA with 1 nF at strong_hot), so at crossover the
loop is the proportional path against the rail, and the margin is about atan(f_c / f_z), 77 degrees or more,
less the GATE route's delay (20 ps, 21 degrees at 2.9 GHz). weak_hot has the highest gm_R (31.8 uS, zero
0.84 MHz). The loop bench (Tian's method, opened at GATE) reads 65 to 112 degrees with 20 pF and 84 to 112
degrees with 1 nF over the five corners on the schematic. The gain stage's own pole was not measured apart
from the loop. The hand calculation of revision 2 below used 5 mS for the array's gm at 5 mA, which is wrong
(the array gives 0.07 to 0.10 S there).

Tail loop hand calculation
--------------------------

This is the loop of revision 2, with the latch out of it. We open the loop at GATE. The rail is a node of
C_rail = 24 pF (20 pF of load and 4 pF of array drain) fed by a current source, so its pole sits at
(g_DS + 1/R_source) / C_rail. GATE is an integrator of C_G = 20 pF (the array's C_GG, C_F and INV3's drains).
Two paths lead back from the rail to GATE:

- the proportional path, C_k = C_F + C_GD of the array, which divides the rail onto GATE by k = C_k / C_G,
- the regulator, a transconductance gm_R (divider ratio times stage gain times the output stage's gm) that
  rolls off at the gain stage's own pole.

With both, the loop gain is

.. math::

   L(s) = \frac{g_m \, (s C_k + g_{m,R})}{s C_G \, (s C_{rail} + g_{DS} + 1/R_{source})} \, e^{-s \cdot 20\,ps}

so the loop is a PI controller around an integrating plant. It crosses near k gm / C_rail, and the
regulator puts its zero at gm_R / C_k, which must lie at least three times below the crossover at 20 mA.
The 20 ps is the GATE route's delay.

The array figures are from an operating point of the array at the rail's regulating level, 7200 um at
L = 0.5 um, on a 1 kOhm source (the staircase's). At weak_cold they agree with the architecture's figures
for revision 1's 16 slices to within 2 %. The regulator's admittance into GATE (GATE held at 0.8 V, rail at
the level where the regulator balances INV3's NMOS) gives gm_R = 0.73 mS at weak_cold and 0.32 mS at
strong_hot, a pole of the gain stage at about 4 MHz, and C_F of 4.45 and 5.36 pF. C_GD is 1.6 pF.

.. list-table::
   :header-rows: 1

   * - corner, current
     - gm (S)
     - g_DS (mS)
     - rail pole (MHz)
     - k
     - crossover (MHz)
     - zero (MHz)
     - phase margin (deg)
   * - weak_cold, 20 mA
     - 0.251
     - 4.7
     - 38
     - 0.30
     - 562
     - 19
     - 89
   * - weak_cold, 0.5 A
     - 1.35
     - 29.8
     - 204
     - 0.30
     - 2818
     - 19
     - 72
   * - weak_cold, 1 A
     - 1.59
     - 39.7
     - 270
     - 0.30
     - 3548
     - 19
     - 67
   * - strong_hot, 20 mA
     - 0.189
     - 3.6
     - 31
     - 0.35
     - 501
     - 7
     - 89
   * - strong_hot, 0.5 A
     - 1.06
     - 36.1
     - 246
     - 0.35
     - 2512
     - 7
     - 76
   * - strong_hot, 1 A
     - 1.30
     - 90.5
     - 607
     - 0.35
     - 3162
     - 7
     - 77

The zero lies 25 to 70 times below the crossover, so at crossover the loop is the proportional path alone
against the rail's pole, and the margin is 90 degrees less the GATE route's delay and the rail pole's share.
The least margin is 67 degrees at 1 A, weak_cold. Between the gain stage's pole and the zero the phase dips
to about -113 degrees, so the loop is not conditionally stable. We kept gm_R under 1 mS for that reason.
In the same calculation a gm_R of 20 mS leaves 8 degrees at 20 mA and is unstable below it. With our 0.73 mS
the margin is above 45 degrees from 20 mA up, but at 5 mA (g_m 5 mS, 1.5 kOhm source) it falls to 33 degrees,
which the staircase does not reach and the HBM tail passes through.

Benches
-------

**Failed measures read as numbers.** ngspice gives 0 for a window past the end of a run, a partial value for a
truncated run, and keeps an old value when a measure fails. Every supply-side bench now prints ``failed`` for a
figure unless its measures exist and the run reached its final time.

**Small figures need as_printed.** The supply-side figures sit four to seven decades below their limits (for
example idd at 0.00017 uA against 1 uA), which signoff's unit-prefix check takes for a missing prefix. The
benches list these figures in ``as_printed``.

**The pre-event level may still be settling.** With a long scratch timer (about 400 ns) the 1 us ramp
half-fired the trigger and the pre-event current was still drifting by 0.59 uA at 3 us, which would make
release.iclamp_ua read low. The release bench voids iclamp_ua when the level drifts by more than 0.1 uA over
the 0.5 us before the event.

**A ramp's peak can come after the ramp.** With the same long timer the 200 ns ramp peaked 0.5 us after the
ramp ended, so both ramp benches keep 1 us of settling inside the measured window.

**The 1 Ohm supply takes most of the HBM current.** On the release bench the rail reaches only 2.54 V, and with
the first-cut trigger the clamp never fired, so the row was met without exercising the latch. The bench now
prints gate_peak_v, which shows the trigger firing at every corner but weak_cold. The hold bench proves the
release level at weak_cold.

**The short-circuit rise used fixed thresholds.** The network's current into a short peaks at 1.22 A, so
thresholds set as fixed currents did not sit at 10 and 90 % of the actual pulse. The hbm bench now takes 10 and
90 % of the measured peak (8.66 ns at tt).

**A ramp's gate alone did not tell a fired trigger.** The model bench's threshold search first counted a
ramp as fired when GATE passed half the rail. C_F and the array's gate-drain capacitance lift GATE that far
on ramps that never fire the trigger (0.68 V on a 50 ns ramp with 6 mA in the array), and at 125 C a ramp
drew 196 mA while HOLD stayed under half the rail, so neither node served. A ramp now counts as fired when
the clamp's current passes 50 mA.

**Every mismatch seed gave the same threshold.** Nine bisections over 20 ns to 10 us leave a bracket of
about 1.2 %, and the four seeds of trigger_spread all ended in the same bracket, so the row's figure came out
equal at every seed and showed no spread. The search now interpolates inside its last bracket, in log current
against log ramp time at the 50 mA criterion, and the seeds read 33.5 to 33.7 V/us at tt (trigger_spread
in the clean-clone CI run of commit 3a6c66d, extracted leaves).

Layout
------

**A riser joined two pads.** Every net leaves a device on a Metal3 riser, and the kit stretches a Metal2
landing sideways when its riser lies beyond it. M_FB's VSS riser was placed over the drain stripe while its
landing was the source pad, so the stretch joined source and drain and LVS reported RC shorted to VSS. Each
riser now sits on its own terminal's stripe or on a free side of the device, and M_FB's gate riser lies left
of the device so that any length of M_FB routes.

**The planted fault stopped failing.** Once trigger_stage had its layout key, the top level simulated the
extracted stage, so a patch to cells/trigger_stage.sp alone no longer reached the run and idd_tt stayed met
(``signoff run signoff/jalon_clamp.toml --only faults``). The fault now changes the netlist and
layout/trigger_stage.py together and is built with ``make layout``. In a scratch copy with both changes and revision 1's sizes, the
idd bench at tt read 251,849 uA against the 1 uA limit.

**A TopMetal1 strap under the minimum width.** When CS2 moved over the MOS rows, its top plate reached SENSE
through a TopMetal1 strap drawn around a single TopVia1 (1.26 um wide), and DRC reported TM1.a (1.64 um). The
strap is now drawn 1.64 um wide.

**Two fault builds crashed each other.** With the R_T fault added, signoff builds both circuit faults
(``make layout`` in a copy of the tree each) at the same time, and in one clean-clone CI run (commit 5ea24ed)
the idd_tt fault's build failed with FileNotFoundError on /tmp/bondpad_code_pre.py. The kit's PCell loader
writes and deletes that fixed file, so two drawing processes must not load it at once. layout/kit.py now
holds an exclusive file lock from before the kit's import to the process's end. Six drawings of the slice
started together all finished, and each compares identical, shape for shape, with the one drawn alone.

Planted fault
-------------

Revision 1's planted fault, M_FB at minimum length, no longer reaches idd_tt in revision 2. With INV_FB's
trip below INV1's, a 20 ns power-up to 1.2 V leaves RC at about 0.26 V (by hand) at the end of the ramp, close to INV_FB's
trip, so the latch does not set firmly, and the clamp lets go whatever M_FB's strength. In a scratch copy
M_FB at minimum length, M_FB ten times wider and M_FB's gate on HOLD read 0.288 to 0.289 uA at tt, although the
last two put V_rel at 1.13 to 1.20 V. The fault now aimed at idd_tt is the regulator's gain-stage NMOS at
minimum length. It conducts at the tap's 0.72 V and reads 1.37 uA at tt against 1 uA (``signoff sim
signoff/jalon_clamp.toml idd --corner tt`` on the patched copy, extracted leaves).
