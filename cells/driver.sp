* tapered driver of the clamp gate, with a weak regulating path beside it
.subckt driver VDD TRIG GATE VSS
* MOS junction areas come from the kit's wrapper, which computes as, ad, ps and pd from
* w, ng, z1 and z2 when as is 0.

* TRIG load, about 12.6 kOhm of rppd
* Holds TRIG down while a power-up ramp couples it up through INV2's PMOS, and lowers
* INV1's gain inside the regulating loop. TRIG is low on a powered rail, so it draws nothing.
XRTRIG TRIG VSS VSS rppd w=0.5u l=24u

* INV2
* The wide PMOS puts the trip high, so INV3 turns on only when TRIG is near the rail.
XMP3 DRV TRIG VDD VDD sg13_hv_pmos w=400u l=0.45u ng=20
* INV3's gate capacitance couples DRV up with the rail, so this NMOS must pull DRV
* down against it within the first nanosecond; wider than 200 um loads TRIG and is slower.
XMN3 DRV TRIG VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

* INV3
* PMOS sized by gate charge: about 15 pC into the array in 0.2 ns
XMP4 GATE DRV VDD VDD sg13_hv_pmos w=2000u l=0.45u ng=100
* small, so the regulating path can hold GATE up against it
XMN4 GATE DRV VSS VSS sg13_hv_nmos w=2u l=0.45u

* regulating path
* Below V_rel the loop holds the rail with TRIG part way up. INV2's high trip keeps INV3
* off there, and this low-trip inverter drives a 10 um PMOS instead. The loop gain then
* stays low enough for the rail to settle rather than relax between latch and release.
* weak PMOS and strong NMOS put the trip low
XMP5 DRVW TRIG VDD VDD sg13_hv_pmos w=2u l=0.45u
XMN5 DRVW TRIG VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* 8 um falls into relaxation at weak_cold, 12 um raises the ripple
XMR GATE DRVW VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2

* VDD to GATE, 4.5 pF
* Turns the array into an integrator of GATE's current, which sets the loop's dominant pole,
* and couples the rail's rise onto GATE at turn-on. More lifts GATE on a 200 ns power-up
* ramp at strong_hot.
XCF VDD GATE cap_cmim w=55u l=55u

.ends driver
