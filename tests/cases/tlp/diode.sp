TLP pulses in rising order into 1 Ohm and a diode
Vtlp src 0 pwl(0 0
+ 100n 0 110n 20 210n 20 220n 0
+ 400n 0 410n 35 510n 35 520n 0
+ 700n 0 710n 55 810n 55 820n 0
+ 1000n 0 1010n 80 1110n 80 1120n 0)
Rtlp src rail 50
Vsense rail vdd 0
Rdut vdd anode 1
Ddut anode 0 dtlp
.model dtlp d(is=1e-14 n=1)

.options method=gear reltol=1e-4
.tran 0.5n 1.3u 0 0.5n
.control
set num_threads=1
run
wrdata tlp_wave.txt v(vdd) i(vsense)
.endc
.end
