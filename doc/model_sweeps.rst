.. Written by scripts/model_sweeps.py (make model_sweeps); do not edit by hand.

Model sweeps
============

The clamp model (jalon/clamp.py) is fitted by the model bench from its own block runs of the
extracted leaves at one corner, and the sweeps below run it where the transistors would take too
long. Every figure here comes from ``make model_sweeps``, whose runs were made on commit 47a0ee1, and the spot checks and this page on commit cc53657.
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
     - 41.59
     - 52.4
     - 1000 ns held, held, 0.0997 mA; 39.68 ns held, held, 0.861 mA; 25.39 ns fired, fired, 208 mA
   * - 0
     - 36.79
     - 41.7
     - 1000 ns held, held, 0.097 mA; 44.85 ns held, held, 0.919 mA; 28.7 ns fired, fired, 204 mA
   * - 27
     - 33.7
     - 41.7
     - 1000 ns held, held, 0.0899 mA; 48.96 ns held, held, 0.957 mA; 31.33 ns fired, fired, 201 mA
   * - 85
     - 27.49
     - 33.1
     - 1000 ns held, held, 0.0703 mA; 60.02 ns held, held, 1.02 mA; 38.41 ns fired, fired, 194 mA
   * - 125
     - 23.78
     - 26.3
     - 1000 ns held, held, 0.0577 mA; 69.39 ns held, held, 1.07 mA; 44.41 ns fired, fired, 190 mA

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
     - 1.753
     - 1.261
     - 28
   * - 0.25
     - 1.754
     - 1.484
     - 15
   * - 0.5
     - 1.754
     - 1.676
     - 4.5
   * - 1
     - 1.925
     - 1.875
     - 2.6
   * - 2
     - 2.141
     - 2.102
     - 1.8

The largest error is at 0.1 kV. At 2 kV the first-nanosecond peak sets the figure, which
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
     - 33.24
     - 33.9
     - 2
   * - timer_ns
     - 40.42
     - 40.62
     - 0.48
   * - v_rel_v
     - 1.728
     - 1.74
     - 0.69
   * - v_reg_v
     - 1.662
     - 1.676
     - 0.85
   * - r_on_ohm
     - 0.2837
     - 0.3079
     - 8.2
   * - v0_v
     - 1.489
     - 1.52
     - 2.1
   * - leak_ua
     - 0.06158
     - 0.06176
     - 0.3
   * - c_rail_pf
     - 27.94
     - 27.94
     - 0.005
   * - gate_coupling
     - 0.5208
     - 0.521
     - 0.03
   * - delay_ps
     - 459.4
     - 460
     - 0.12
   * - model_peak_v
     - 2.102
     - 2.103
     - 0.058
