Slow supply overshoot without an event: 1.32 V, then a rise to 1.45 V over 1 us, held 10 us
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: power-up to 1.32 V in 1 us through 1 Ohm, settled to 3 us, then 1.45 V from 4 us
Vsup sup 0 pwl(0 0 1u 1.32 3u 1.32 4u 1.45 14u 1.45)
Rsup sup rail 1

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* 20 ns steps at most, since the supply moves no faster than 1.32 V/us
.options method=gear reltol=1e-4
.tran 2n 14u 0 20n
.control
run
let ipin = i(vsense)

* settled before the rise, and the rise with its hold
meas tran ipre avg ipin from=2.5u to=3u
meas tran ipeak max ipin from=3u to=14u
meas tran gate_peak_v max v(xdut.gate) from=3u to=14u
meas tran vdd_end_v find v(vdd) at=14u

* A window past the end of the run reads 0 and a failed measure leaves no vector,
* so each figure is echoed only when the run reached its end and its measures ran.
let reached_end = time[length(time) - 1] ge 14u - 1p
let iclamp_ua = ipeak*1e6
let ipre_ua = ipre*1e6
if reached_end and length(iclamp_ua) = 1
  echo "iclamp_ua = $&iclamp_ua"
else
  echo "iclamp_ua = failed"
end
if reached_end and length(ipre_ua) = 1
  echo "ipre_ua = $&ipre_ua"
else
  echo "ipre_ua = failed"
end
if reached_end and length(gate_peak_v) = 1
  echo "gate_peak_v = $&gate_peak_v"
else
  echo "gate_peak_v = failed"
end
.endc
.end
