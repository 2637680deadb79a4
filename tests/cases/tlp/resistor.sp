TLP pulses with a 10 % tilt on each top into a 2 Ohm resistor
* Each top rises 10 % over its 100 ns, so the window's mean sits at 80 % of the top and a
* window counted from the wrong edge shows in the currents.
Vtlp src 0 pwl(0 0
+ 100n 0 110n 15 210n 16.5 220n 0
+ 400n 0 410n 30 510n 33 520n 0
+ 700n 0 710n 45 810n 49.5 820n 0
+ 1000n 0 1010n 60 1110n 66 1120n 0
+ 1300n 0 1310n 75 1410n 82.5 1420n 0)
Rtlp src rail 50
Vsense rail vdd 0
Rdut vdd 0 2

.options method=gear reltol=1e-4
.tran 0.5n 1.6u 0 0.5n
.control
set num_threads=1
run
wrdata tlp_wave.txt v(vdd) i(vsense)
.endc
.end
