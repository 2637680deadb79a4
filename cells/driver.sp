* tapered driver of the clamp gate, with the tail regulator
.subckt driver VDD TRIG GATE VSS
* MOS junction areas come from the kit's wrapper, which computes as, ad, ps and pd from
* w, ng, z1 and z2 when as is 0.

* TRIG load, about 12.6 kOhm of rppd
* Holds TRIG down while a power-up ramp couples it up through INV2's PMOS. TRIG is low on
* a powered rail, so it draws nothing.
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
* long, so the rail climbs from V_rel to V_reg at a few V/us after the latch lets go
XMN4 GATE DRV VSS VSS sg13_hv_nmos w=1u l=2u

* rail sense, compensated divider, 0.6 of the rail
* 18 MOhm of rhigh units, 0.07 uA at 1.2 V. The caps set the tap's ratio from the event's
* first nanosecond on. C1 is larger than the resistor ratio asks, because the rhigh bodies
* and MS's gate load the tap; it was trimmed on a step so that the tap stays within 2 %.
XRS1A VDD S1 VSS rhigh w=0.5u l=100u b=5
XRS1B S1 S2 VSS rhigh w=0.5u l=100u b=5
XRS1C S2 S3 VSS rhigh w=0.5u l=100u b=5
XRS1D S3 SENSE VSS rhigh w=0.5u l=100u b=5
XRS2A SENSE S4 VSS rhigh w=0.5u l=100u b=5
XRS2B S4 S5 VSS rhigh w=0.5u l=100u b=5
XRS2C S5 S6 VSS rhigh w=0.5u l=100u b=5
XRS2D S6 S7 VSS rhigh w=0.5u l=100u b=5
XRS2E S7 S8 VSS rhigh w=0.5u l=100u b=5
XRS2F S8 VSS VSS rhigh w=0.5u l=100u b=5
XCS1 VDD SENSE cap_cmim w=44.5u l=44.5u
XCS2 SENSE VSS cap_cmim w=35u l=35u

* gain stage
* The load is about 0.5 MOhm of rppd, because rhigh's 2.4 times corner range spread V_reg.
* MS works near the bias where its corners spread least.
XRL VDD REGN VSS rppd w=0.5u l=58.75u b=15
XMS REGN SENSE VSS VSS sg13_hv_nmos w=1u l=4u

* output stage
* MR out-sources INV3's NMOS once the rail passes V_reg. MRN pulls GATE down while the rail
* is below V_reg, so the rail recovers from a dip at a current step within 200 ns; INV3's
* NMOS alone carries only a few uA with the rail near 1 V. MRN also holds GATE low on a
* powered rail.
XMR GATE REGN VDD VDD sg13_hv_pmos w=8u l=0.5u
XMRN GATE REGN VSS VSS sg13_hv_nmos w=6u l=1u

* VDD to GATE, 4.5 pF
* The loop's proportional path, with the array's C_GD. Less lowers the phase margin, more
* lifts GATE on a power-up ramp.
XCF VDD GATE cap_cmim w=55u l=55u

.ends driver
