Trip gap of the trigger stage alone: INV1's trip minus INV_FB's, RC swept on a supply at the release level
* TRIG carries the driver's rppd load, as in the trigger. RSTN at the supply keeps the latch enabled,
* and ARMB there keeps RC's pull-up off.
Vdd vdd 0 1.6
Vrc rc 0 0
Xdut vdd rc trig 0 vdd vdd trigger_stage
XRload trig 0 0 rppd w=0.5u l=24u

.options method=gear reltol=1e-4
.control
save v(vdd) v(rc) v(trig) v(xdut.hold) v(xdut.fbg)
dc Vrc 0 1.6 1m
let half = 0.5*v(vdd)
let trig_low = v(trig) - half
let hold_low = v(xdut.hold) - half

* each crossing is looked for only where a min shows it exists, so no measure keeps a stale value
set trip_gap_v = failed
meas dc trig_low_min min trig_low
meas dc hold_low_min min hold_low
if trig_low_min lt 0 and hold_low_min lt 0
  meas dc inv1_trip_v find v(rc) when trig_low=0 fall=1
  meas dc invfb_trip_v find v(rc) when hold_low=0 fall=1
  let gap = inv1_trip_v - invfb_trip_v
  set trip_gap_v = "$&gap"
end
echo "trip_gap_v = $trip_gap_v"
.endc
.end
