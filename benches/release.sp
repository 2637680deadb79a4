2 kV HBM on a rail held at 1.32 V through 1 Ohm and 5 nH, then release
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: 1.32 V through 1 Ohm and a bond wire's 5 nH, ramped in 1 us
* Through 1 Ohm alone the supply took most of the event at weak_cold and the trigger never
* fired, so the row passed without the latch being set; the wire's inductance holds the
* supply's share off for the first nanoseconds.
Vsup sup 0 pwl(0 0 1u 1.32)
Rsup sup sw 1
Lsup sw rail 5n

* HBM network: 100 pF charged by a 2 kV step at 3 us, 1.5 kOhm, 7.5 uH
Vhbm hv 0 pwl(0 0 3u 0 3.0001u 2000)
Chbm hv n1 100p
Rhbm n1 n2 1.5k
Lhbm n2 rail 7.5u

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* 10 ps steps over the event's first 2 ns
Vpace pace 0 pulse(0 1 3u 5p 5p 0 10p 200)
Rpace pace 0 1k

.options method=gear reltol=1e-4
.tran 1n 8.2u 0 1n
.control
run
let ipin = i(vsense)

* settled level before the event, and its drift over the 0.5 us before that
meas tran ipre avg ipin from=2.5u to=3u
meas tran ipre_early avg ipin from=2u to=2.5u

* event: rail peak, whether GATE rose, and whether it is down at the end
meas tran vpeak_v max v(vdd) from=3u to=3.5u
meas tran gpeak max v(xdut.gate) from=3u to=8.2u
meas tran gate_end_v find v(xdut.gate) at=8.2u

* from 5 us after the event to the end
meas tran ipost max ipin from=8u to=8.2u

* A window past the end of the run reads 0 and a failed measure leaves no vector,
* so each figure is echoed only when the run reached its end and its measures ran.
let reached_end = time[length(time) - 1] ge 8.2u - 1p
let iclamp_ua = (ipost - ipre)*1e6
let ileak_pre_ua = ipre*1e6
let ipre_drift_ua = (ipre - ipre_early)*1e6

* A pre-event level still falling makes iclamp_ua read low, so a drift over
* 0.1 uA (1 % of the row) voids it.
let settled = abs(ipre_drift_ua) le 0.1
if reached_end and length(iclamp_ua) = 1 and settled
  echo "iclamp_ua = $&iclamp_ua"
else
  echo "iclamp_ua = failed"
end
let gate_peak_v = gpeak
if reached_end and length(gate_peak_v) = 1
  echo "gate_peak_v = $&gate_peak_v"
else
  echo "gate_peak_v = failed"
end
if reached_end and length(ileak_pre_ua) = 1
  echo "ileak_pre_ua = $&ileak_pre_ua"
else
  echo "ileak_pre_ua = failed"
end
if reached_end and length(ipre_drift_ua) = 1
  echo "ipre_drift_ua = $&ipre_drift_ua"
else
  echo "ipre_drift_ua = failed"
end
.endc
.end
