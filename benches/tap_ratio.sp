Tap ratio of the regulator's compensated divider, driver alone, small signal on VDD from 1 Hz to 100 MHz
Vdd vdd 0 dc {vdd} ac 1
Vtrig trig 0 0
Xdut vdd trig gate 0 rstn armb driver
Cgate gate 0 15p

.options method=gear reltol=1e-4
.control
save v(vdd) v(xdut.sense)
ac dec 20 1 100meg
let tap = mag(v(xdut.sense) / v(vdd))
let departure = 100 * abs(tap / tap[0] - 1)
let worst = vecmax(departure)
let tap_dc = tap[0]
echo "tap_dc = $&tap_dc"
echo "tap_flat_pct = $&worst"
.endc
.end
