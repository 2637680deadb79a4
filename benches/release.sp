2 kV HBM on a rail held at 1.32 V through 1 Ohm, then release
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: 1.32 V through 1 Ohm, ramped in 1 us
Vsup sup 0 pwl(0 0 1u 1.32)
Rsup sup rail 1

* HBM network fired at 3 us
Vhbm hv 0 pwl(0 0 3u 0 3.0001u 2000)
Chbm hv n1 100p
Rhbm n1 n2 1.5k
Lhbm n2 rail 7.5u

Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.tran 1n 8.2u 0 5n
.control
run
let ipin = i(vsense)
meas tran ipre avg ipin from=2.5u to=3u
meas tran ipost max ipin from=8u to=8.2u
let iclamp_ua = (ipost - ipre)*1e6
let ileak_pre_ua = ipre*1e6
echo "iclamp_ua = $&iclamp_ua"
echo "ileak_pre_ua = $&ileak_pre_ua"
meas tran vg_end find v(xdut.gate) at=8.2u
.endc
.end
