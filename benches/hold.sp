Release level of the latch, rail swept down slowly from a stiff source
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* supply: fast edge to 2.5 V, held, then down to 1.0 V at 7.5 mV/us
* The 0.1 Ohm source keeps the array's current from moving the rail; at 0.2 Ohm the loop
* that regulates GATE below V_trig bounces the rail and blurs the figure.
Vsup sup 0 pwl(0 0 5n 2.5 1u 2.5 201u 1.0)
Rsup sup rail 0.1

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

* trip probe: a lone trigger_stage on 1.6 V with its input swept
Vprobe pvdd 0 1.6
Vprc prc 0 0
Xprobe pvdd prc ptrig 0 trigger_stage

.options method=gear reltol=1e-4
.control
dc Vprc 0 1.6 1m
let hold_margin = v(xprobe.hold) - 0.8
let trig_margin = v(ptrig) - 0.8
meas dc inv1_trip_v find v(prc) when trig_margin=0 fall=1
meas dc invfb_trip_v find v(prc) when hold_margin=0 fall=1

tran 1n 202u 0 50n
* v_rel is the rail where HOLD falls through half the rail
let hold_margin = v(xdut.xtrig.xstage.hold) - 0.5*v(vdd)
meas tran v_rel find v(vdd) when hold_margin=0 fall=1 td=1u
let trig_margin = v(xdut.xtrig.trig) - 0.5*v(vdd)
meas tran v_trig find v(vdd) when trig_margin=0 fall=1 td=1u
meas tran v_latched find v(vdd) at=1u
.endc
.end
