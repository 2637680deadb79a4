2 kV HBM discharge into the unpowered rail
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* HBM network: 100 pF charged by a 2 kV step, 1.5 kOhm, 7.5 uH
Vhbm hv 0 pwl(0 0 100p 2000)
Chbm hv n1 100p
Rhbm n1 n2 1.5k
Lhbm n2 rail 7.5u

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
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
meas tran peak_v max v(vdd)
meas tran short_peak_a max i(vsh)
let ishort = i(vsh)
meas tran t10 when ishort=0.122 rise=1
meas tran t90 when ishort=1.098 rise=1
meas tran t_rail1 when v(vdd)=1.0 rise=1
meas tran t_gate12 when v(xdut.gate)=1.2 rise=1
meas tran t_trig when v(xdut.xtrig.trig)=0.6 rise=1
let short_rise_ns = (t90 - t10)*1e9
let gate_delay_ns = (t_gate12 - t_rail1)*1e9
let trig_ns = (t_trig - t_rail1)*1e9
echo "short_rise_ns = $&short_rise_ns"
echo "gate_delay_ns = $&gate_delay_ns"
echo "trig_delay_ns = $&trig_ns"
.endc
.end
