RC timer alone, a step on VDD through a real source
* 1.2 V step with a 100 ps edge through 50 Ohm
Vstep sup 0 pwl(0 0 1n 0 1.1n 1.2)
Rsrc sup vdd 50

Xdut vdd rc 0 rc_timer

.options method=gear reltol=1e-4
.tran 0.1n 400n 0 0.1n
.control
run

* time from the edge to 63.2 % of the step
let rc_margin = v(rc) - 0.632*v(vdd)
meas tran t_rc when rc_margin=0 rise=1 td=1.1n
meas tran rc_end_v find v(rc) at=400n

let reached_end = time[length(time) - 1] ge 400n - 1p
let rc_ns = (t_rc - 1.05n)*1e9
if reached_end and length(rc_ns) = 1
  echo "rc_ns = $&rc_ns"
else
  echo "rc_ns = failed"
end
.endc
.end
