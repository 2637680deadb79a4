Clamp model
===========

The clamp model is a small behavioural description of jalon_clamp on its rail, written in Python with
numpy and scipy (jalon/clamp.py and jalon/rail.py). We use it for the sweeps that would take too long on
the transistors, and the model bench (benches/model.py) fits it afresh at every corner from its own block
runs of the extracted leaves. Nothing is cached between runs, and no other bench's result is used.

Equations
---------

The rail node carries the 20 pF core load and the clamp's own capacitance C_clamp. A source (the HBM
network, a TLP line or a supply ramp) feeds it, and the array takes its channel current:

.. code-block:: text

   C_rail dV/dt = i_source - I_array(V_gate, V) - I_leak V / V_dd
   dV_gate/dt   = k dV/dt + drive

I_array is the array's own DC surface over gate and drain voltage, so the model needs no I-V law of its
own. The gate follows the rail through C_F and the array's gate-drain capacitance with the ratio k. Once the
trigger has fired, the driver pulls the gate to the rail with a time constant tau_drive, starting one delay
after the fire. The fire also arms the regulator, as TRIG sets the arming flag in the driver. After the
latch has let go, the armed regulator moves the gate at its slew, up above V_reg and down below it, over a
band of the regulator's own slope. The flag clears once the rail is below V_reg with the gate under 0.3 V,
a fixed level that we take for the flag's gate-low detector, well under the array's threshold. Disarmed,
the gate is pulled down at the same slew whatever the rail, so before any event a supply above V_reg
draws nothing.

The RC node follows the rail through the timer's tau. The trigger fires when the rail stands above the RC
node by the lag that a ramp to 1.32 V at the threshold rate leaves at its end,
S tau (1 - exp(-1.32 V / (S tau))). Since that lag rises with S, every faster ramp fires and every slower
one does not. While the rail is above both V_rel and V_reg, M_FB holds the RC node at ground, because
below V_reg the regulator's reset holds M_FB off. Below the higher of the two the node charges
again, and the latch lets go when the node is back above INV1's trip. We take that trip as a fixed share
of the rail, the share at which a ramp at the threshold rate fires at 1.32 V.

The HBM network is driven as the benches drive it: a step to the level with a 100 ps edge behind 100 pF,
then 1.5 kOhm and 7.5 uH. The equations are integrated with scipy's LSODA, in pieces between fire and
release events, with 5 ps steps over the first 3 ns of a discharge.

Parameters and block runs
-------------------------

Each parameter comes from one block run at the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The
values are those of ``signoff sim signoff/jalon_clamp.toml model --corner tt --samples 0`` on commit 47a0ee1,
on the extracted leaves of revision 3.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Parameter
     - Block run
     - Figure
     - tt
   * - Array surface
     - DC sweep of jalon_array alone, gate 0 to 3.3 V in 50 mV, drain 0.1 to 3.3 V in 0.2 V
     - (table)
     -
   * - C_clamp, k
     - AC at 200 MHz on the unpowered rail
     - c_clamp_pf, gate_coupling
     - 7.94 pF, 0.521
   * - tau
     - rc_timer alone, 63.2 % of a 1.2 V step
     - timer_ns
     - 40.5 ns
   * - Threshold S
     - ramps to 1.32 V through 1 Ohm, 9 bisections in log time over 20 ns to 10 us, then interpolated in log current inside the last bracket; a ramp fired when the clamp's current passed 50 mA
     - threshold_v_per_us
     - 33.7 V/us
   * - Delay, tau_drive
     - least-squares fit to the rail over the first 4 ns of the 2 A TLP pulse, which starts on the unpowered rail
     - delay_ps, drive_ps
     - 459 ps, 130 ps
   * - V_rel, gate slew
     - hold sweep, rail from 2.2 V down to 1.2 V at 30 mV/us through 0.1 Ohm; HOLD through half the rail (the latch's release by M_FB or by the reset, whichever comes first), and the gate's fall over the next 500 ns
     - v_rel_v, gate_fall_v_per_us
     - 1.731 V, 0.069 V/us
   * - V_reg, its slope
     - the same sweep after the release, where the clamp's current falls through 10 mA and 1 mA; the flag clears at the bottom of the sweep, so the regulator acts only on the way down
     - v_reg_v, reg_slope_mv
     - 1.664 V, 3.0 mV
   * - I_leak
     - 2 us power-up to the corner's supply, mean current over 5.8 to 6 us
     - leak_ua
     - 0.062 uA
   * - r_on, v0
     - TLP: seven 100 ns pulses with 10 ns edges through 50 Ohm, 0.25 to 2 A, the extractor's line from 0.5 to 1.5 A
     - r_on_ohm, v0_v
     - 0.305 Ohm, 1.493 V

The hold sweep runs at twice the hold bench's 15 mV/us to save CPU. At tt it reads V_rel 1.731 V against the
hold bench's 1.709 to 1.735 V over ten seeds, and V_reg 1.664 V against 1.632 to 1.654 V. In the same run the model puts
the 2 kV peak at 2.102 V against the transistors' 2.141 V (1.80 %), and the threshold at 33.7 V/us. The latch
releases the gate during the low TLP pulses, so those points are not on the latched I-V. The surface
is checked against every TLP point at the point's own gate voltage instead (tlp_surface_err_pct,
0.04 % at tt). The knee (knee_v, 0.72 V at tt) is the rail voltage where the array with its gate
tied to the rail conducts 10 mA.

Rows
----

The figures are those of the README's results run (the clean-clone CI run of commit 8e35ef2).

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Row
     - Figure
     - Limit
     - tt
   * - model_agreement
     - peak rail voltage under 2 kV HBM, model against the transistors (2.102 against 2.141 V)
     - at most 5 %
     - 1.80 %
   * - trigger_threshold
     - fitted threshold
     - 13.9 to 500 V/us
     - 33.7 V/us
   * - trigger_spread
     - fitted threshold at four mismatch seeds
     - 13.9 to 500 V/us
     - 33.2 to 33.9 V/us

At 2 kV the rail peaks 0.84 ns into the event, before the driver has pulled the gate up. Up to then the
gate rises with the rail through its coupling alone (about half the rail), and the array takes over the
inductor's current at a gate near 1.07 V. The model's peak therefore rests on k, C_clamp and the surface
near that gate voltage, and on the delay fitted to the TLP pulse's edge, which has a similar slope.

The trigger_threshold floor keeps the trigger off on the stretch row's 200 ns ramp at every corner. The
model bench (``signoff sim signoff/jalon_clamp.toml model --corner strong_hot,strong_cold`` on commit
4c8b23a, extracted leaves) found the lowest threshold at strong_hot (16.0 V/us, strong_cold 25.1 V/us),
so tt must stand at 6.6 V/us times 33.7 / 16.0, or 13.9 V/us. The ceiling of 500 V/us is the average slope at which a 0.1 kV
discharge lifts the unclamped rail to 1.32 V. Note that the search itself only reaches 66 V/us (the 20 ns
ramp), and a trigger that does not fire there fails the bench. At the five runs of the results run (tt and
four seeds) the searches end in the same bisection step as at tt (fired at 39.0 ns, held at 39.5 ns) or in a
neighbouring one (fired at 38.5 or 39.5 ns), the figure is interpolated inside that step in log current at
the 50 mA criterion, and the seeds read 33.2 to 33.9 V/us (2 %).

The planted fault tests/faults/rt_rhigh.patch draws R_T from rhigh. The timer then reads 257 ns and
the threshold 4.62 V/us at tt (the fault's run in the results run), and trigger_threshold fails. In revision 2
the same fault moved V_rel to 1.24 V. In revision 3 the fault's run reads a combined release level of
1.73 V, as the run without the fault does, since the regulator's latch enable now lets the latch go near the
regulator's own level.

Limits of the model
-------------------

After release the model's gate moves at one slew, taken from the hold sweep over the 500 ns after the
release. In an HBM tail the rail sits further below V_reg and the transistors' gate falls about three
times faster, so the model's tail is only rough. The array surface is static, so the model has no
self-heating and no drain-induced turn-on beyond what the DC models give.
