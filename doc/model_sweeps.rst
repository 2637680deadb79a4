.. Written by scripts/model_sweeps.py (make model_sweeps); do not edit by hand.

Model sweeps
============

The clamp model (jalon/clamp.py) is fitted by the model bench from its own block runs of the
extracted leaves at one corner, and the sweeps below run it where the transistors would take too
long. Every figure here comes from ``make model_sweeps``, whose runs were made on commit 9e13ce9, and the spot checks and this page on commit 72249f4.
A figure marked model comes from the fitted model, and one marked transistors from ngspice on the
extracted leaves with the hand-computed wiring of jalon_clamp.sp.

False triggers over ramp rate and temperature
---------------------------------------------

The model is fitted at tt at each temperature (``signoff sim signoff/jalon_clamp.toml model --corner tt
--at temp=-40,0,27,85,125``), and it is then ramped to 1.32 V through 1 Ohm in 28 steps from 20 ns to
10 us. Beside it, the transistors are ramped at three rates a temperature with that run's own
header and netlist: the ramp row's 1 us ramp, and 0.8 and 1.25 times the fitted threshold. A ramp
fired the trigger when the clamp's current passed 50 mA.

.. image:: img/model_trigger_map.png

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Threshold (V/us), transistors
     - Model fires from (V/us)
     - Spot checks: ramp, transistors, model, peak current
   * - -40
     - 41.44
     - 52.4
     - 1000 ns held, held, 0.0358 mA; 39.81 ns held, held, 4.03 mA; 25.48 ns fired, fired, 217 mA
   * - 0
     - 36.73
     - 41.7
     - 1000 ns held, held, 0.0335 mA; 44.93 ns held, held, 5.21 mA; 28.75 ns fired, fired, 213 mA
   * - 27
     - 33.66
     - 41.7
     - 1000 ns held, held, 0.0319 mA; 49.03 ns held, held, 6.09 mA; 31.38 ns fired, fired, 209 mA
   * - 85
     - 27.55
     - 33.1
     - 1000 ns held, held, 0.0347 mA; 59.88 ns held, held, 8.12 mA; 38.32 ns fired, fired, 202 mA
   * - 125
     - 23.89
     - 26.3
     - 1000 ns held, held, 0.0597 mA; 69.06 ns held, held, 9.63 mA; 44.2 ns fired, fired, 197 mA

The model and the transistors agree at every spot check.
The threshold is found on the transistors by bisection (9 runs, a bracket of about 1.2 %) and
interpolated inside the last bracket at the fired criterion.
The model fires from the first map step above the threshold at every temperature but -40 C, where it holds on the 41.7 V/us step and fires from 52.4 V/us.
Every temperature keeps the 1 us ramp of the ramp row far below the threshold.

Peak rail voltage over HBM levels
---------------------------------

The model fitted at tt (27 C) is discharged from 0.1 to 2 kV. The transistors' peaks are those of
the hbm_levels bench (0.1, 0.25, 0.5 and 1 kV) and of the hbm bench (2 kV), both
``signoff sim signoff/jalon_clamp.toml BENCH --corner tt``.

.. image:: img/model_hbm_levels.png

.. list-table::
   :header-rows: 1

   * - Level (kV)
     - Transistors (V)
     - Model (V)
     - Error (%)
   * - 0.1
     - 1.438
     - 1.529
     - 6.3
   * - 0.25
     - 1.856
     - 1.596
     - 14
   * - 0.5
     - 1.821
     - 1.672
     - 8.2
   * - 1
     - 1.911
     - 1.872
     - 2
   * - 2
     - 2.121
     - 2.1
     - 1

The largest error is at 0.25 kV. At 2 kV the first-nanosecond peak sets the figure, which
the model follows through the gate's coupling and the array's own surface. Below about 1 kV the
peak comes later, from the regulator's tail, which the model holds only roughly (a gate that moves
at one slew towards V_reg), so errors there are larger. The model agreement row is judged at 2 kV
only.

Spread over the mismatch seeds
------------------------------

The model bench at tt with 4 seeds of the kit's mismatch
(``signoff sim signoff/jalon_clamp.toml model --corner tt --samples 4``). The transistors' HBM run
is skipped at a seed, so the model's own 2 kV peak is given instead of the agreement.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Most
     - Spread (%)
   * - threshold_v_per_us
     - 33.55
     - 33.72
     - 0.52
   * - timer_ns
     - 40.42
     - 40.62
     - 0.48
   * - v_rel_v
     - 1.66
     - 1.694
     - 2.1
   * - v_reg_v
     - 1.711
     - 1.732
     - 1.3
   * - r_on_ohm
     - 0.4016
     - 0.4315
     - 7.2
   * - v0_v
     - 1.403
     - 1.442
     - 2.7
   * - leak_ua
     - 0.2589
     - 0.2838
     - 9.1
   * - c_rail_pf
     - 27.94
     - 27.94
     - 0.0014
   * - gate_coupling
     - 0.5206
     - 0.5208
     - 0.022
   * - delay_ps
     - 452.8
     - 453.2
     - 0.092
   * - model_peak_v
     - 2.099
     - 2.1
     - 0.059
