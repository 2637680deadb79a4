On-resistance of one clamp slice, gate held at 2.5 V, R = dV/dI over a small drain step
* the slice alone: drain VDD, gate GATE, source and bulk VSS
Xdut drain gate 0 clamp_slice

* gate: a 2.5 V source through 100 Ohm, held for the whole run
Vg g0 0 2.5
Rg g0 gate 100

* drain: 50 mV, then 100 mV, through a 1 Ohm source resistance; Vsense reads the drain current
Vd d0 0 pwl(0 0 0.2u 0.05 1u 0.05 1.2u 0.1 2u 0.1)
Rd d0 dsense 1
Vsense dsense drain 0

.options method=gear reltol=1e-4
.tran 10n 2u 0 10n
.control
run
meas tran v_lo find v(drain) at=0.9u
meas tran i_lo find i(vsense) at=0.9u
meas tran v_hi find v(drain) at=1.9u
meas tran i_hi find i(vsense) at=1.9u
meas tran v_gate find v(gate) at=1.9u
let ron = (v_hi - v_lo) / (i_hi - i_lo)
print ron
echo slice_ron_ohm = $&ron
.endc
.end
