2 kV HBM discharge into the unpowered rail
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* HBM network: 100 pF charged by a 2 kV step, 1.5 kOhm, 7.5 uH
Vhbm hv 0 pwl(0 0 100p 2000)
Chbm hv n1 100p
Rhbm n1 n2 1.5k
Lhbm n2 rail 7.5u

* rail: 20 pF core load, clamp fed through the current sense
* cload is a parameter so that signoff sim --at can sweep the decoupling
.param cload = 20p
Cload rail 0 {cload}
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* same network into a short
Vshort hvs 0 pwl(0 0 100p 2000)
Cshort hvs s1 100p
Rshort s1 s2 1.5k
Lshort s2 s3 7.5u
Vsh s3 0 0

* 10 ps steps over the first 2 ns
Vpace pace 0 pulse(0 1 0 5p 5p 0 10p 200)
Rpace pace 0 1k

.options method=gear reltol=1e-4
.tran 10p 1.5u 0 2n
.control
run

* peak over the whole run, and over the first 5 ns alone
meas tran peak_v max v(vdd)
meas tran peak_early_v max v(vdd) from=0 to=5n

* rise into the short, 10 to 90 % of its own peak
meas tran short_peak_a max i(vsh)
let ishort = i(vsh)
let i10 = 0.1*short_peak_a
let i90 = 0.9*short_peak_a
meas tran t10 when ishort=$&i10 rise=1
meas tran t90 when ishort=$&i90 rise=1

* turn-on, from the rail passing 1 V
* The array figure is the pin current, which includes the charging of the array's drains.
meas tran t_rail1 when v(vdd)=1.0 rise=1
meas tran t_trig when v(xdut.xtrig.trig)=0.6 rise=1
meas tran t_gate12 when v(xdut.gate)=1.2 rise=1
meas tran t_far12 when v(xdut.xarray.g44)=1.2 rise=1
meas tran t_array when i(vsense)=0.2 rise=1
let short_rise_ns = (t90 - t10)*1e9
let trig_delay_ns = (t_trig - t_rail1)*1e9
let gate_delay_ns = (t_gate12 - t_rail1)*1e9
let array_delay_ns = (t_array - t_rail1)*1e9

* GATE route: the farthest slice's gate (column 4, row 4, behind its tap) against INV3's output
let far_gate_delay_ns = (t_far12 - t_rail1)*1e9
let gate_skew_ps = (t_far12 - t_gate12)*1e12

* A failed measure leaves no vector, so a figure is echoed only when the run reached its
* end and its measures ran.
let reached_end = time[length(time) - 1] ge 1.5u - 1p
if reached_end and length(short_rise_ns) = 1
  echo "short_rise_ns = $&short_rise_ns"
else
  echo "short_rise_ns = failed"
end
if reached_end and length(gate_delay_ns) = 1 and length(array_delay_ns) = 1 and length(trig_delay_ns) = 1
  echo "trig_delay_ns = $&trig_delay_ns"
  echo "gate_delay_ns = $&gate_delay_ns"
  echo "array_delay_ns = $&array_delay_ns"
else
  echo "gate_delay_ns = failed"
end
if reached_end and length(far_gate_delay_ns) = 1 and length(gate_skew_ps) = 1
  echo "far_gate_delay_ns = $&far_gate_delay_ns"
  echo "gate_skew_ps = $&gate_skew_ps"
else
  echo "gate_skew_ps = failed"
end
.endc
.end
