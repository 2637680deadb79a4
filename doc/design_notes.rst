Design notes
============

These notes keep every design failure met while building the clamp, with its cause and the fix taken.
Figures are from the schematic (junction areas from the kit's MOS wrapper, hand-computed wiring), run with
``signoff sim signoff/jalon_clamp.toml BENCH --corner CORNER`` unless a note says otherwise.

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
about 1.1 MOhm, which puts INV_FB's trip 0.07 to 0.25 V above INV1's.

**The hold source blurred v_rel.** Through 0.2 Ohm the array's current let the regulating loop bounce the rail
by about 0.2 V at weak_cold, and v_rel moved non-monotonically with sizing. The hold bench now uses 0.1 Ohm,
which agrees with 0.02 Ohm to 1 mV.

**A fast sweep read v_rel low.** The trigger slows down near its release point, so a 20 us sweep read 13 mV
low. The sweep now takes 200 us and is within about 2 mV of a 600 us sweep.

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
