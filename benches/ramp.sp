Power-up ramp, 0 to 1.32 V in 1 us through 1 Ohm, from an unpowered rail
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: 1.32 V through 1 Ohm, ramped in 1 us
Vsup sup 0 pwl(0 0 1u 1.32)
Rsup sup rail 1

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.tran 1n 2u 0 2n
.control
run

* ramp and 1 us of settling
* The pin current includes the clamp's own charging current (about 10 uA at this
* slope), so the figure errs high.
let ipin = i(vsense)
meas tran ipeak max ipin from=0 to=2u
meas tran gate_peak_v max v(xdut.gate) from=0 to=2u
meas tran vdd_end_v find v(vdd) at=2u

* regulator off on the settled rail: its output no more than 0.15 V under the rail
meas tran regn_end_v find v(xdut.xtrig.xdriver.regn) at=2u

* A window past the end of the run reads 0 and a failed measure leaves no vector,
* so the figure is echoed only when the run reached its end and the measure ran.
let reached_end = time[length(time) - 1] ge 2u - 1p
let iclamp_peak_ma = ipeak*1e3
if reached_end and length(iclamp_peak_ma) = 1
  echo "iclamp_peak_ma = $&iclamp_peak_ma"
else
  echo "iclamp_peak_ma = failed"
end
let reg_off_v = vdd_end_v - regn_end_v
if reached_end and length(reg_off_v) = 1
  echo "reg_off_v = $&reg_off_v"
else
  echo "reg_off_v = failed"
end
.endc
.end
