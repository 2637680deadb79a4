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
* long, so the regulator outsources it and the rail climbs slowly after the latch lets go
XMN4 GATE DRV VSS VSS sg13_hv_nmos w={wn4} l={ln4}

* rail sense, compensated divider
XRS1 VDD SENSE VSS rhigh w=0.5u l={lrs1}
XRS2 SENSE VSS VSS rhigh w=0.5u l={lrs2}
XCS1 VDD SENSE cap_cmim w={wcs1} l={wcs1}
XCS2 SENSE VSS cap_cmim w={wcs2} l={wcs2}

* gain stage
XRL VDD REGM VSS rhigh w=0.5u l={lrl}
XML REGN VSS REGM VDD sg13_hv_pmos w={wml} l={lml}
XMS REGN SENSE VSS VSS sg13_hv_nmos w=0.5u l={lms}

* output PMOS
XMR GATE REGN VDD VDD sg13_hv_pmos w={wmr} l=0.45u

* VDD to GATE, 4.5 pF
XCF VDD GATE cap_cmim w=55u l=55u

.ends driver
