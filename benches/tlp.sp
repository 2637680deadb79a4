Stepped 100 ns TLP pulses from 0.1 A to 2 A into the unpowered rail
.include cells/trigger.sp
.include cells/jalon_clamp.sp

* TLP source: 50 Ohm line, ten pulses of 100 ns with 10 ns edges, one every 320 ns
* Each level is 50 Ohm times its nominal current plus 2 V for the clamp, so the currents land
* near 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.7 and 2 A.
Vtlp src 0 pwl(0 0
+ 100n 0 110n 7 210n 7 220n 0
+ 420n 0 430n 12 530n 12 540n 0
+ 740n 0 750n 22 850n 22 860n 0
+ 1060n 0 1070n 32 1170n 32 1180n 0
+ 1380n 0 1390n 42 1490n 42 1500n 0
+ 1700n 0 1710n 52 1810n 52 1820n 0
+ 2020n 0 2030n 62 2130n 62 2140n 0
+ 2340n 0 2350n 72 2450n 72 2460n 0
+ 2660n 0 2670n 87 2770n 87 2780n 0
+ 2980n 0 2990n 102 3090n 102 3100n 0)
Rtlp src rail 50

* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.tran 0.5n 3.3u 0 0.5n
.control
run

* clamp let go and reset in every gap: GATE and the rail before each later pulse and at the end
let gate_ends = vector(10)
let rail_ends = vector(10)
let index = 0
let measured = 0
foreach gap_end 420n 740n 1060n 1380n 1700n 2020n 2340n 2660n 2980n 3.3u
  meas tran gate_end find v(xdut.gate) at=$gap_end
  meas tran rail_end find v(vdd) at=$gap_end
  if length(gate_end) = 1 and length(rail_end) = 1
    let gate_ends[index] = gate_end
    let rail_ends[index] = rail_end
    let measured = measured + 1
  end
  unlet gate_end
  unlet rail_end
  let index = index + 1
end
let gap_gate_v = vecmax(gate_ends)
let gap_rail_v = vecmax(rail_ends)

* The waveform is written only for a run that reached its end, so the extractor never sees a
* record cut short in a gap.
let reached_end = time[length(time) - 1] ge 3.3u - 1p
if reached_end and measured = 10
  echo "gap_gate_v = $&gap_gate_v"
  echo "gap_rail_v = $&gap_rail_v"
  wrdata tlp_wave.txt v(vdd) i(vsense)
else
  echo "gap_gate_v = failed"
end
.endc
.end
