Falling current staircase into the unpowered rail, stability of the regulating loop
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* staircase: 1, 0.5, 0.2, 0.1, 0.05, 0.02 A, 400 ns a step, 10 ns edges
* Each level is set through 1 kOhm with 3.3 V of headroom, as in the pulse bench.
Vstair src 0 pwl(0 0 10n 1003.3 400n 1003.3 410n 503.3 800n 503.3 810n 203.3
+ 1200n 203.3 1210n 103.3 1600n 103.3 1610n 53.3 2000n 53.3 2010n 23.3 2400n 23.3)
Rstair src rail 1k

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.tran 0.2n 2.4u 0 0.2n
.control
let stair_reached = 0
run
meas tran peak_v max v(vdd)

* swing over the last 200 ns of each step
meas tran hi1 max v(vdd) from=200n to=400n
meas tran lo1 min v(vdd) from=200n to=400n
meas tran hi2 max v(vdd) from=600n to=800n
meas tran lo2 min v(vdd) from=600n to=800n
meas tran hi3 max v(vdd) from=1000n to=1200n
meas tran lo3 min v(vdd) from=1000n to=1200n
meas tran hi4 max v(vdd) from=1400n to=1600n
meas tran lo4 min v(vdd) from=1400n to=1600n
meas tran hi5 max v(vdd) from=1800n to=2000n
meas tran lo5 min v(vdd) from=1800n to=2000n
meas tran hi6 max v(vdd) from=2200n to=2400n
meas tran lo6 min v(vdd) from=2200n to=2400n
let swing_1a = hi1 - lo1
let swing_500ma = hi2 - lo2
let swing_200ma = hi3 - lo3
let swing_100ma = hi4 - lo4
let swing_50ma = hi5 - lo5
let swing_20ma = hi6 - lo6

* largest swing of the six
let swings = vector(6)
let swings[0] = swing_1a
let swings[1] = swing_500ma
let swings[2] = swing_200ma
let swings[3] = swing_100ma
let swings[4] = swing_50ma
let swings[5] = swing_20ma
let ripple_v = vecmax(swings)

* level of the rail on the last step, where the loop regulates just above V_rel
meas tran level_20ma_v avg v(vdd) from=2200n to=2400n

* hand-over: TRIG's fall through half the rail, timed from the start of its step
* The fall is looked for after TRIG's highest point above half the rail, which lies in the
* first step, so the rail's start from 0 V reads as no crossing.
let reached_end = time[length(time) - 1] ge 2.4u - 1p
let stair_reached = reached_end
let trig_margin = v(xdut.xtrig.trig) - 0.5*v(vdd)
meas tran trig_top max trig_margin
meas tran trig_top_t max_at trig_margin
set handover_ns = failed
if reached_end and trig_top gt 0
  set top_td = "$&trig_top_t"
  meas tran trig_low min trig_margin from=$top_td to=2.4u
  if trig_low lt 0
    meas tran trig_fall_t when trig_margin=0 fall=1 td=$top_td
    let step_start = floor(trig_fall_t/400n)*400n
    let handover = (trig_fall_t - step_start)*1e9
    let handover_step = step_start/400n + 1
    echo "handover_step = $&handover_step"
    set handover_ns = "$&handover"
  end
end

* A failed measure leaves no vector, so the figures are echoed only when the run reached
* its end and every measure ran.
let measured = length(swing_1a) + length(swing_500ma) + length(swing_200ma) + length(swing_100ma) + length(swing_50ma) + length(swing_20ma) + length(level_20ma_v)
if reached_end and measured = 7
  echo "swing_1a = $&swing_1a"
  echo "swing_500ma = $&swing_500ma"
  echo "swing_200ma = $&swing_200ma"
  echo "swing_100ma = $&swing_100ma"
  echo "swing_50ma = $&swing_50ma"
  echo "swing_20ma = $&swing_20ma"
  echo "ripple_v = $&ripple_v"
  echo "stair_peak_v = $&peak_v"
  echo "stair_level_v = $&level_20ma_v"
else
  echo "ripple_v = failed"
  echo "stair_peak_v = failed"
  echo "stair_level_v = failed"
end
echo "handover_ns = $handover_ns"

* rail's fastest climb after each step, steps 2 to 6, over 2 ns spans
* The rail is resampled on the run's 0.2 ns grid, so a span is ten points, and each
* step's window starts 20 ns after its edge.
set tran_plot = $curplot
linearize v(vdd)
let rail = v(vdd)
let npts = length(rail)
let span_start = time[0,npts-11]
let span_slope = (rail[10,npts-1] - rail[0,npts-11])/2n*1e-6
let climbs = vector(5)
let idx = 0
foreach level 500ma 200ma 100ma 50ma 20ma
  let window_start = (idx + 1)*400n + 20n
  let window_end = (idx + 2)*400n - 2n
  let inside = (span_start ge window_start - 1p) and (span_start le window_end + 1p)
  let climbs[idx] = vecmax(span_slope*inside - 1e9*(1 - inside))
  if stair_reached
    let climb = climbs[idx]
    echo "climb_{$level}_v_per_us = $&climb"
  end
  let idx = idx + 1
end
if stair_reached
  let stair_climb = vecmax(climbs)
  echo "stair_climb_v_per_us = $&stair_climb"
else
  echo "stair_climb_v_per_us = failed"
end
* back to the run's own plot, which linearize left
setplot $tran_plot
.endc
.end
