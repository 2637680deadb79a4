Release and regulating levels of the clamp, rail swept slowly down from a stiff source, and the trip order
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: fast edge to 2.5 V, held, then down to 1.0 V at 15 mV/us
* The edge takes 1 ns, as a discharge does. On a 5 ns edge the rail passes V_reg only after
* RC has begun to rise, the latch enable comes too late, and at tt on the extracted leaves
* the latch did not set.
* The 0.1 Ohm source keeps the array's current from moving the rail; at 0.2 Ohm the
* tail loop bounced the rail and blurred v_rel.
Vsup sup 0 pwl(0 0 1n 2.5 1u 2.5 101u 1.0)
Rsup sup rail 0.1

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* M_FB alone: timer and stage on their own copy of the supply, reset tied inactive
Vsup_fb sup_fb 0 pwl(0 0 1n 2.5 1u 2.5 101u 1.0)
Rsup_fb sup_fb fbvdd 0.1
Xfb_timer fbvdd fbrc 0 rc_timer
Xfb_stage fbvdd fbrc fbtrig 0 fbvdd fbvdd trigger_stage
XCfb_rc fbrc 0 cparasitic c=5f
XCfb_trig fbtrig 0 cparasitic c=5f

* trip probe: a lone trigger_stage with its input swept, TRIG loaded by a driver
* Its supply is set to the release level found by the sweep before the DC run.
Vprobe pvdd 0 1.6
Vprc prc 0 0
Xprobe pvdd prc ptrig 0 pvdd pvdd trigger_stage
Xprobe_load pvdd ptrig pgate 0 prst parmb driver

* The flag clears where GATE passes about 0.5 V with the rail held stiff, and at one seed at
* tt the default abstol and vntol stalled the step there (timestep too small on the rail).
* The figures are volts and milliamperes, so the looser absolute tolerances cost nothing.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
save v(vdd) i(vsense) v(xdut.xtrig.xstage.hold) v(fbvdd) v(xfb_stage.hold)
save v(pvdd) v(prc) v(ptrig) v(xprobe.hold)
tran 1n 101u 0 50n
let reached_end = time[length(time) - 1] ge 101u - 1p
let isense = i(vsense)

* combined release, where HOLD falls through half the rail, once the edge has set the latch
* Each crossing is looked for only where a max or min shows it exists, so no
* measure fails and none keeps a stale value.
let hold_margin = v(xdut.xtrig.xstage.hold) - 0.5*v(vdd)
meas tran hold_margin_set max hold_margin from=0.5u to=1u
meas tran hold_margin_min min hold_margin from=1u to=101u
set v_rel = failed
let rel_found = 0
if reached_end and hold_margin_set gt 0 and hold_margin_min lt 0
  meas tran rel_cross find v(vdd) when hold_margin=0 fall=1 td=1u
  meas tran rel_time when hold_margin=0 fall=1 td=1u
  set v_rel = "$&rel_cross"
  let rel_found = 1
end

* regulating level, where the clamp's current falls through 1 mA after the release
* The flag clears at the bottom of the sweep, so the regulator is disarmed on any way
* back up and the level can only be read on the way down.
set v_reg = failed
if rel_found
  set rel_td = "$&rel_time"
  meas tran isense_rel_max max isense from=$rel_td to=101u
  meas tran isense_rel_min min isense from=$rel_td to=101u
  if isense_rel_max gt 1m and isense_rel_min lt 1m
    meas tran reg_cross find v(vdd) when isense=1m fall=last td=$rel_td
    set v_reg = "$&reg_cross"
  end
end

* M_FB's own release, where the lone stage's HOLD falls through half its supply
let fb_margin = v(xfb_stage.hold) - 0.5*v(fbvdd)
meas tran fb_margin_set max fb_margin from=0.5u to=1u
meas tran fb_margin_min min fb_margin from=1u to=101u
set v_rel_fb = failed
if reached_end and fb_margin_set gt 0 and fb_margin_min lt 0
  meas tran rel_fb_cross find v(fbvdd) when fb_margin=0 fall=1 td=1u
  set v_rel_fb = "$&rel_fb_cross"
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
echo "v_rel_fb = $v_rel_fb"
echo "trip_gap_v = $trip_gap_v"
echo "v_reg = $v_reg"
.endc
.end
