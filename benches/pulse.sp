1 A, 1 us current pulse into the unpowered rail
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* 1 A through 1 kOhm, 10 ns edges; 3.3 V of headroom keeps it at 1 A or more up to the limit
Vpulse src 0 pwl(0 0 10n 1003.3 1010n 1003.3 1020n 0)
Rpulse src rail 1k

Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.tran 1n 1.5u 0 1n
.control
run
meas tran peak_v max v(vdd)
meas tran v_mid find v(vdd) at=500n
meas tran i_mid find i(vsense) at=500n
.endc
.end
