* tapered driver of the clamp gate
.subckt driver VDD TRIG GATE VSS

* INV2
* small PMOS: DRV rises slowly on release, NMOS holds INV3's large gate down in an event
XMP3 DRV TRIG VDD VDD sg13_hv_pmos w=4u l=0.45u
XMN3 DRV TRIG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* INV3
* PMOS sized by gate charge: about 15 pC into the array in 0.2 ns
XMP4 GATE DRV VDD VDD sg13_hv_pmos w=2000u l=0.45u ng=100
* small NMOS: GATE's fall is the regulating loop's dominant pole
XMN4 GATE DRV VSS VSS sg13_hv_nmos w=2u l=0.45u

.ends driver
