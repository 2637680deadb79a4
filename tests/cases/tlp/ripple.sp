TLP pulses into 2 Ohm, the second with a 100 MHz ring over the end of its top
Vtlp src 0 pwl(0 0
+ 100n 0 110n 30 210n 30 220n 0
+ 400n 0 410n 50 510n 50 520n 0
+ 700n 0 710n 70 810n 70 820n 0)
Rtlp src rail 50
Vsense rail vdd 0
Bring vdd dut v = (time > 450n && time < 515n) ? 0.3*sin(2*pi*100meg*(time - 450n)) : 0
Rdut dut 0 2

.options method=gear reltol=1e-4
.tran 0.2n 1u 0 0.2n
.control
set num_threads=1
run
wrdata tlp_wave.txt v(vdd) i(vsense)
.endc
.end
