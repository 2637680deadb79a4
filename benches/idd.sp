Supply current at 1.2 V after a 20 ns power-up, taken from the transient
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: {vdd} in 20 ns through 0.1 Ohm
* The source is kept stiff so that a latch holding on the rail draws its full current
* and is not let go by the sag, as the release bench's 1 Ohm would.
Vsup sup 0 pwl(0 0 20n {vdd})
Rsup sup rail 0.1

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.tran 1n 10.02u 0 10n
.control
run
let ipin = i(vsense)

* trigger fired by the power-up, GATE at the end
meas tran gate_peak_v max v(xdut.gate) from=0 to=1u
meas tran gate_end_v find v(xdut.gate) at=10.02u
meas tran vdd_end_v find v(vdd) at=10.02u

* last 100 ns
meas tran iend avg ipin from=9.92u to=10.02u

* A window past the end of the run reads 0 and a failed measure leaves no vector,
* so the figure is echoed only when the run reached its end and the measure ran.
let reached_end = time[length(time) - 1] ge 10.02u - 1p
let idd_ua = iend*1e6
if reached_end and length(idd_ua) = 1
  echo "idd_ua = $&idd_ua"
else
  echo "idd_ua = failed"
end
.endc
.end
