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
XMN4 GATE DRV VSS VSS sg13_hv_nmos w=1u l=2u

* rail sense, compensated divider
XRS1A VDD S1 VSS rhigh w=0.5u l=300u b=1
XRS1B S1 S2 VSS rhigh w=0.5u l=300u b=1
XRS1C S2 S3 VSS rhigh w=0.5u l=300u b=1
XRS1D S3 SENSE VSS rhigh w=0.5u l=300u b=1
XRS2A SENSE S4 VSS rhigh w=0.5u l=300u b=1
XRS2B S4 S5 VSS rhigh w=0.5u l=300u b=1
XRS2C S5 S6 VSS rhigh w=0.5u l=300u b=1
XRS2D S6 S7 VSS rhigh w=0.5u l=300u b=1
XRS2E S7 S8 VSS rhigh w=0.5u l=300u b=1
XRS2F S8 VSS VSS rhigh w=0.5u l=300u b=1
XCS1 VDD SENSE cap_cmim w=44.5u l=44.5u
XCS2 SENSE VSS cap_cmim w=35u l=35u

* gain stage
XRL VDD REGN VSS rppd w=0.5u l=220u b=3
XMS REGN SENSE VSS VSS sg13_hv_nmos w=1u l=4u

* output PMOS
XMR GATE REGN VDD VDD sg13_hv_pmos w=8u l=0.5u
XMRN GATE REGN VSS VSS sg13_hv_nmos w=2u l=1u

* VDD to GATE, 4.5 pF
XCF VDD GATE cap_cmim w=55u l=55u

.ends driver
