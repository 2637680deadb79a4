Release and regulating levels of the clamp, rail swept slowly from a stiff source, and the trip order
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: fast edge to 2.5 V, held, down to 1.0 V and back up to 2.05 V at 15 mV/us
* The 0.1 Ohm source keeps the array's current from moving the rail; at 0.2 Ohm the
* tail loop bounced the rail and blurred v_rel.
Vsup sup 0 pwl(0 0 5n 2.5 1u 2.5 101u 1.0 171u 2.05)
Rsup sup rail 0.1

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* trip probe: a lone trigger_stage with its input swept, TRIG loaded by a driver
* Its supply is set to the release level found by the sweep before the DC run.
Vprobe pvdd 0 1.6
Vprc prc 0 0
Xprobe pvdd prc ptrig 0 0 trigger_stage
Xprobe_load pvdd ptrig pgate 0 driver

.options method=gear reltol=1e-4
.control
save v(vdd) i(vsense) v(xdut.xtrig.xstage.hold) v(xdut.xtrig.trig)
save v(pvdd) v(prc) v(ptrig) v(xprobe.hold)
tran 1n 171u 0 50n
let reached_end = time[length(time) - 1] ge 171u - 1p
let isense = i(vsense)

* release on the way down, where HOLD falls through half the rail
* Each crossing is looked for only where a max or min shows it exists, so no
* measure fails and none keeps a stale value.
let hold_margin = v(xdut.xtrig.xstage.hold) - 0.5*v(vdd)
meas tran hold_margin_min min hold_margin from=1u to=101u
set v_rel = failed
let rel_found = 0
if reached_end and hold_margin_min lt 0
  meas tran rel_cross find v(vdd) when hold_margin=0 fall=1 td=1u
  set v_rel = "$&rel_cross"
  let rel_found = 1
end
let trig_margin = v(xdut.xtrig.trig) - 0.5*v(vdd)
meas tran trig_margin_min min trig_margin from=1u to=101u
if reached_end and trig_margin_min lt 0
  meas tran v_trig find v(vdd) when trig_margin=0 fall=1 td=1u
end

* regulator on the way up, where the clamp's current rises through 1 mA
meas tran isense_up_max max isense from=101u to=171u
set v_reg = failed
if reached_end and isense_up_max gt 1m
  meas tran reg_cross find v(vdd) when isense=1m rise=1 td=101u
  set v_reg = "$&reg_cross"
end

* trips of the lone stage, on its own supply at the release level
set trip_gap_v = failed
if rel_found
  alter vprobe dc = $v_rel
  dc Vprc 0 2.0 1m
  let half = 0.5*v(pvdd)
  let trig_low = v(ptrig) - half
  let hold_low = v(xprobe.hold) - half
  meas dc trig_low_min min trig_low
  meas dc hold_low_min min hold_low
  if trig_low_min lt 0 and hold_low_min lt 0
    meas dc inv1_trip_v find v(prc) when trig_low=0 fall=1
    meas dc invfb_trip_v find v(prc) when hold_low=0 fall=1
    let gap = inv1_trip_v - invfb_trip_v
    set trip_gap_v = "$&gap"
  end
end

echo "v_rel = $v_rel"
echo "trip_gap_v = $trip_gap_v"
echo "v_reg = $v_reg"
.endc
.end
