jalon-clamp datasheet
=====================

jalon-clamp is a power-rail ESD clamp for the 1.2 V core supply of SG13G2 chips. It is placed between the
core's VDD and VSS and stays off while the rail is powered. On an unpowered rail that starts at 0 V it holds
a 2 kV human-body-model discharge to 3.3 V or less. A discharge into a rail that starts higher is not held to
3.3 V (see Operating range). It needs no bias, enable or trim, and it has two ports.

An RC timer of 40 ns (50 kOhm of rppd and 0.79 pF of cap_cmim) sees the fast edge of a discharge. A first
inverter turns that edge into the trigger, and a two-stage tapered driver turns on 7200 um of sg13_hv NMOS
(16 slices of 450 um at L = 0.5 um) between VDD and VSS. The timer alone is far too short to keep the clamp
on through a discharge, so a long, weak feedback NMOS latches the trigger while the rail stays above the
regulator's level V_reg. The trigger also arms a regulator in the driver. Once the array at full gate pulls
the rail below V_reg, the regulator disables the latch and holds the rail at V_reg (the row v_reg) while the
tail current still flows, and once the current has gone it disarms itself. Without an event the regulator
stays disarmed, so a supply that drifts above V_reg draws only leakage. On a rail held at 1.32 V the latch alone
also loses against the timer's resistor (the row v_rel_fb), and on a slow power-up the RC node follows the
rail, so the clamp stays off.

Every MOS is sg13_hv, the passives are the kit's rppd, rhigh and cap_cmim, and every cell is hand-written
SPICE. The clamp is built as four drawn leaves (clamp_slice, rc_timer, trigger_stage and driver), and the top
level places 16 slices with the three trigger leaves.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Port
     - Type
     - Connection
   * - VDD
     - power
     - The protected 1.2 V core rail. It carries the array's drains, the trigger's supply and the
       regulator's divider.
   * - VSS
     - ground
     - The core ground. It carries the array's sources and every substrate tie of the clamp.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply (VDD to VSS)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C

There is no trim, so every figure below is untrimmed. The rows are held at five corners, which pair the MOS
corner against the passives that are worst for this circuit. A weak clamp (ss MOS) is weakest with the
shortest timer, and a strong clamp (ff MOS) fires most easily on a ramp with the longest timer.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and MIM
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - weak_cold
     - ss
     - 1.08
     - -40
     - bcs
   * - weak_hot
     - ss
     - 1.08
     - 125
     - bcs
   * - strong_cold
     - ff
     - 1.32
     - -40
     - wcs
   * - strong_hot
     - ff
     - 1.32
     - 125
     - wcs

Every discharge bench but the release bench starts on an unpowered rail at 0 V, and the benches that power the
rail set their own level, so the corner's supply acts only in the idd and leak benches. The ramp and release
benches take the rail to 1.32 V, the top of the range, at every corner. The ramp bench feeds it through 1 Ohm,
and the release bench through 1 Ohm and a 5 nH bond wire. The wire's inductance keeps the supply from taking
the first nanoseconds of the discharge, so the discharge fires the trigger. Rows with samples add ten mismatch
seeds at every corner.

The 2 kV rating is for a discharge into an unpowered rail that starts at 0 V. A discharge into a rail that
starts higher is not held to 3.3 V and fails that limit. Such a rail can be powered through a bond wire (as in
the release bench), floating or still charged, or hit by a second discharge while it holds the first one's
charge. The timer's node RC then starts at the rail, so INV1 raises TRIG only once the rail has climbed a PMOS
threshold above its starting level. The trigger fires late, the arming flag does not set and the latch does
not hold, so the array turns on only in part. The release bench's event starts on the powered rail, but its
rows read only GATE's peak and the clamp current from 5 us after the event, not the rail's peak.

Electrical characteristics
--------------------------

The benches drive the rail through the HBM network of the specification (100 pF, 1.5 kOhm, 7.5 uH, 2 kV)
or a current source, with a 20 pF core load on the rail, and they measure the rail at the clamp's pins. The
top level simulates the extracted netlists of the four drawn leaves (capacitance only) with the hand-computed
wiring resistance of the array. The table is written by ``scripts/datasheet_tables.py`` from the run's
``spec/values.csv``.

.. include:: datasheet_rows.rst

HBM waveform
------------

.. image:: img/hbm_tt.png
   :alt: rail, GATE and the network's short-circuit current in a 2 kV HBM discharge at tt

The figure shows a 2 kV discharge at tt on the extracted leaves, drawn by ``make plots``
(``scripts/plot_bench.py hbm``) on commit 8e2ddcc. The left half is the first 5 ns, the right half the whole
1.5 us run, and the red trace is the same network's current into a short (1.22 A peak, 8.66 ns rise).

The timings below and the table of the section after next come from the README's results run (the
clean-clone CI run of commit 8e35ef2). At tt the rail passes 1 V 0.51 ns into the event, the array carries
0.2 A 0.34 ns later, and GATE reaches 1.2 V 0.39 ns after the rail passed 1 V. The peak of the whole event
comes within the first nanosecond at every corner, as a race between MP4 charging the array's gate and the
rail charging its 20 pF. After it the rail follows the network's current down through the array at full
gate. At tt the full-gate rail sits near V_reg from the start, so the regulator disables the latch and TRIG
falls about 25 ns into the event. The armed regulator then keeps GATE at the rail while the rail is above
V_reg, holds the rail at V_reg as the current falls, and disarms itself once the current has gone.

TLP I-V
-------

.. image:: img/tlp_iv.png
   :alt: TLP I-V of the clamp at tt and weak_hot

The TLP bench drives the unpowered rail from a 50 Ohm source with ten stepped 100 ns current pulses with
10 ns edges, from 0.1 to 2 A, and the extractor (jalon/tlp.py) averages each pulse's voltage and current over
70 % to 90 % of its flat top. Each point of the curve is one pulse. The figure comes from the extracted
leaves, ``make tlp_plot`` (the tlp bench at tt and weak_hot) on commit 4ca0d23, whose circuits are those of
the table above. From 0.5 to 1.5 A the slope resistance is 0.368 Ohm at tt and 0.620 Ohm at weak_hot, and
the fitted line reaches 1.91 V (tt) and 2.25 V (weak_hot) at the 2 kV network's 1.33 A peak. At 2 A the rail
stands at 2.38 V at tt and 2.82 V at weak_hot.

The open points are not quasi-static. At 0.11 A at tt (0.11 and 0.21 A at weak_hot) the array at full gate
holds the rail well under V_reg, so the regulator takes over at the pulse's start, and the rail is still
climbing to V_reg through the window, by 112 to 170 mV. These points belong to the clamp's tail and are
marked as such (the project row tlp_settled, listed as unmet).

Peak rail against HBM level
---------------------------

The hbm_levels bench repeats the discharge at 0.1, 0.25, 0.5 and 1 kV with the same network and load,
because a smaller discharge need not peak lower. The tail loop of an earlier revision re-fired at 0.1 to
0.35 kV to within 30 mV of the limit. The table gives the peak rail voltage in volts, nominal at each corner,
from the run named under HBM waveform (the hbm bench for 2 kV).

.. list-table::
   :header-rows: 1

   * - HBM level
     - tt
     - weak_cold
     - weak_hot
     - strong_cold
     - strong_hot
   * - 0.1 kV
     - 1.753
     - 1.954
     - 2.168
     - 1.600
     - 1.633
   * - 0.25 kV
     - 1.754
     - 1.955
     - 2.165
     - 1.601
     - 1.638
   * - 0.5 kV
     - 1.754
     - 1.955
     - 2.164
     - 1.602
     - 1.639
   * - 1 kV
     - 1.925
     - 2.078
     - 2.163
     - 1.750
     - 1.784
   * - 2 kV
     - 2.141
     - 2.289
     - 2.398
     - 1.930
     - 2.024

Up to 0.5 kV the peak does not come from the first nanosecond but from the tail, where the rail climbs to
V_reg after the hand-over and overshoots it (by about 0.1 V at tt and 0.35 V at weak_hot, against the hold
bench's v_reg), so it hardly depends on the level. At weak_hot the small discharges peak at 2.17 V, above
the 1 kV one. Every level stays at least 0.9 V
under the 3.3 V limit.

.. image:: img/model_hbm_levels.png
   :alt: peak rail voltage against HBM level, from the model

The figure comes from the fitted model (doc/model.rst), fitted at tt by the model bench and discharged from
0.1 to 2 kV by ``make model_sweeps``, with the transistors' own peaks at tt beside it. At 2 kV the model
gives 2.102 V against 2.141 V on the extracted leaves, which is the row model_agreement (1.8 %). Below 1 kV
the peak comes from the regulator's tail, which the model follows only roughly, and the model reads 4.5 to
28 % under the transistors there (doc/model_sweeps.rst gives every level).

False triggering on power-up
----------------------------

A power-up ramp must not fire the clamp. On a ramp the RC node lags the rail by about the timer's time
constant times the ramp rate, and the trigger fires only when that lag brings RC under INV1's trip. With
the timer's 40 ns, a ramp to 1.32 V in 1 us lags RC by about 53 mV, and one in 200 ns by about 0.26 V.
The ramp bench (0 to 1.32 V in 1 us through 1 Ohm, every corner and ten seeds) holds the ramp_current row,
and the 200 ns ramp is the stretch row ramp200_current. Without an event the regulator is disarmed, and
MOFF (gate on ARMB) and MRN hold GATE down against the displacement current of C_F and the array's
gate-drain capacitance, so in the README's results run the 200 ns ramp fires the trigger at no corner and
ramp200_current stays under 0.4 mA at every corner (revision 2 read 7.81 mA at strong_hot).

.. image:: img/model_trigger_map.png
   :alt: false triggers over ramp rate and temperature, from the model

The map comes from the fitted model, fitted at tt at five temperatures from -40 to 125 C by ``make
model_sweeps``, with transistor spot checks at three ramps a temperature (triangles). It marks where a ramp
to 1.32 V through 1 Ohm fires the trigger (the clamp's current passes 50 mA). The threshold falls from
41.4 V/us at -40 C to 23.9 V/us at 125 C (33.7 V/us at 27 C), so a ramp to 1.32 V in 1 us (1.32 V/us)
stays a factor of 18 or more below it, and one in 200 ns (6.6 V/us) a factor of 3.6. The 200 ns ramp
still lifts GATE through C_F without firing the trigger, and the disarmed pull-downs hold it under the
array's threshold.

Supply overshoot without an event
---------------------------------

A supply may settle above its nominal level, or rise slowly past it, with no discharge at all. The clamp
then stays off: its regulator is armed only by the trigger, so whatever the rail does after a slow
power-up, the gain stage is switched off, REGN sits at the rail (the row reg_off reads REGN within 60 uV of
a 1.32 V rail at every corner and seed) and GATE is held down. The overshoot bench powers the rail up in
1 us to 1.32 V, then lifts it to 1.45 V over 1 us and holds it there for 10 us. In the README's results run
the clamp draws at most 2.2 uA over that time (strong_hot), against the row overshoot_current's 20 uA,
and the figure is the leakage of the array and the divider at 1.45 V. Revision 2 drew 63 uA there at
strong_hot, and at a seed whose V_reg lay under 1.45 V it would have held the supply at V_reg. A rise faster
than the trigger threshold (about 34 V/us at tt, see the map above) fires the trigger, and the clamp
then releases once the rail is back under V_reg.

Drawn leaves
------------

Each leaf is drawn by its own script under layout/ with the kit's SG13_dev PCells. In the README's results
run every leaf was DRC-clean and LVS-matched and met the one row of its own configuration
(``signoff run signoff/LEAF.toml``). Sizes are bounding boxes.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
     - Contents
   * - clamp_slice
     - 22.0 x 29.0
     - 638 (16 in the array)
     - 18 fingers of 25 um at L = 0.5 um, with its own tie ring
   * - rc_timer
     - 24.2 x 29.0
     - 703
     - R_T in four 24 um stripes under C_T
   * - trigger_stage
     - 70.8 x 25.3
     - 1,793
     - INV1, INV_FB, the HOLD divider and load, M_FB with its enable, the RC pull-up pair
   * - driver
     - 118.6 x 89.8
     - 10,651
     - INV2, the pull-up MP4, the regulator with its divider, the arming flag, MOFF, C_F

The leaves add up to about 23,360 um2, which is over the 22,000 um2 budget of the whole clamp and is listed
in signoff/pending. The array's buses are not drawn. Their floor plan (4 columns by 4 rows of slice tiles,
TopMetal2 fingers of 6 um with 5 um gaps) sets the hand-computed wiring resistance of the top level.

Placing the clamp
-----------------

Bus resistance
~~~~~~~~~~~~~~

The benches measure the rail at the clamp's pins, so the resistance of the buses between the pads and the
clamp adds its own drop to what the core sees. With the worst 2 kV peak of the table (hbm_peak) and the
network's 1.22 A peak current, the drop must fit in the room between that peak and 3.3 V. We can write it
as a budget on R_bus, the VDD and VSS paths from the pads to the clamp added together:

.. math::

   R_{bus} \le \frac{3.3\,V - 2.398\,V}{1.22\,A} = 0.74\,\Omega

The budget holds for the 8.6 ns rise. With a 2 ns rise the clamp's own peak is already 3.197 V at weak_hot
(hbm_fast_peak on the extracted leaves, in the README's results run), which leaves about 0.1 V for the bus.

The sum is pessimistic, because the peak at the clamp comes in the first nanosecond, while the network's
current is still a fraction of its peak, and the current peaks later, when the rail sits well below its
peak. The array's own wiring is already inside the measured peak. The top-level netlist
(cells/jalon_clamp.sp) computes it by hand from the floor plan as 27.7 mOhm on VDD and 33.1 mOhm on VSS at
27 C, from the pins to the farthest slice at equal slice currents (82.8 mOhm together at 125 C). The
0.74 Ohm is on top of that. As an example, TopMetal2 (about 15 mOhm a square at 125 C) allows about 24
squares on each of VDD and VSS, which is a 20 um wide bus of about 490 um each way.

Rail capacitance
~~~~~~~~~~~~~~~~

Until the array takes the current, a discharge charges the rail's own capacitance, so the rail rises at
dV/dt = I / C_rail. The clamp itself adds about 4 pF of array drain to the rail, and the benches add a 20 pF
core load. More decoupling slows the rise, so the trigger fires later, but the early peak falls. To see by
how much, we swept the core load of the hbm bench with
``signoff sim signoff/jalon_clamp.toml hbm --corner tt,weak_hot --at cload=20p,200p,1n,5n -j 2`` on commit
47a0ee1 (extracted leaves of revision 3).

.. list-table::
   :header-rows: 1

   * - Core load
     - Rail at 1 V, both corners (ns)
     - GATE at 1.2 V after it, tt (ns)
     - Peak, tt (V)
     - Peak, weak_hot (V)
   * - 20 pF
     - 0.51
     - 0.39
     - 2.141
     - 2.398
   * - 200 pF
     - 1.35
     - 0.61
     - 1.950
     - 2.225
   * - 1 nF
     - 3.08
     - 1.00
     - 1.908
     - 2.224
   * - 5 nF
     - 7.77
     - 1.80
     - 1.896
     - 2.196

The trigger fired in every run. With 1 nF or more (and from 200 pF on at weak_hot) the peak no longer
comes in the first 5 ns. It is then set by the array at the network's peak current, close to what the 1 A
pulse gives, and it changes little with more capacitance. Even at 5 nF the rail rises at about 200 V/us
(I / C_rail) when it passes 1 V, two decades faster than a power-up ramp to 1.32 V in 1 us, and about eight
times the model's trigger threshold at 125 C (23.9 V/us). By the same estimate the discharge would rise more
slowly than the threshold only with about 50 nF on the rail, which was not run. Note that a 2 kV discharge
carries 200 nC, so decoupling alone would hold the rail under 3.3 V only from about 60 nF on.

On a power-up ramp the decoupling charges from the supply and not through the clamp. Through the benches'
1 Ohm it adds 1 ns of lag for each nanofarad, so the rail ramps as fast as the supply does and the ramp rows
hold for any decoupling. A supply with a current limit slows the ramp, which only lowers the clamp's
current.

More decoupling lowers the crossover of the loop that regulates the tail, because the rail's capacitance
sets it, and at 5 mA with 1 nF the crossover falls to about 4 MHz. The regulator's zero lies at 0.1 to
0.8 MHz, under every crossover, so the margin holds. The loop bench reads the least margin over 5 mA,
20 mA, 0.5 A and 1 A at every corner, with 20 pF (loop_pm) and with 1 nF on the rail (loop_pm_1n). In the
README's results run (extracted leaves) they read:

.. list-table::
   :header-rows: 1

   * - Core load
     - tt (deg)
     - weak_cold (deg)
     - weak_hot (deg)
     - strong_cold (deg)
     - strong_hot (deg)
   * - 20 pF
     - 111.5
     - 113.0
     - 112.8
     - 109.9
     - 110.3
   * - 1 nF
     - 106.9
     - 112.2
     - 96.6
     - 110.2
     - 98.6

We therefore rate the clamp for 20 pF to 1 nF of decoupling on the rail at the clamp. Larger decoupling
was not run through the loop bench, and the falling current staircase (loop_ripple) and the smaller HBM
levels were not run with more than 20 pF.
