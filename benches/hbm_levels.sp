HBM discharges of 0.1, 0.25, 0.5 and 1 kV into the unpowered rail
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* HBM network: 100 pF charged by a step to {level}, 1.5 kOhm, 7.5 uH
.param level = 100
Vhbm hv 0 pwl(0 0 100p {level})
Chbm hv n1 100p
Rhbm n1 n2 1.5k
Lhbm n2 rail 7.5u

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* 10 ps steps over the first 2 ns
Vpace pace 0 pulse(0 1 0 5p 5p 0 10p 200)
Rpace pace 0 1k

.options method=gear reltol=1e-4
.tran 10p 1.5u 0 2n
.control
let peaks = vector(4)
let reached = 0
let index = 0
foreach level 100 250 500 1000
  alterparam level = $level
  reset
  run
  meas tran peak max v(vdd)
  if time[length(time) - 1] ge 1.5u - 1p and length(peak) = 1
    let peaks[index] = peak
    let reached = reached + 1
  end
  destroy all
  let index = index + 1
end

* A run that stopped short or a measure that failed leaves its peak out, which voids the figure.
if reached = 4
  let peak_100v = peaks[0]
  let peak_250v = peaks[1]
  let peak_500v = peaks[2]
  let peak_1kv = peaks[3]
  let peak_v = vecmax(peaks)
  echo "peak_100v = $&peak_100v"
  echo "peak_250v = $&peak_250v"
  echo "peak_500v = $&peak_500v"
  echo "peak_1kv = $&peak_1kv"
  echo "peak_v = $&peak_v"
else
  echo "peak_v = failed"
end
.endc
.end
