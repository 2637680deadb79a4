* tapered driver of the clamp gate, with the tail regulator and its arming flag
.subckt driver VDD TRIG GATE VSS RSTN ARMB
* MOS junction areas come from the kit's wrapper, which computes as, ad, ps and pd from
* w, ng, z1 and z2 when as is 0.

* TRIG load, about 12.6 kOhm of rppd
XRTRIG TRIG VSS VSS rppd w=0.5u l=24u

* INV2
XMP3 DRV TRIG VDD VDD sg13_hv_pmos w=400u l=0.45u ng=20
XMN3 DRV TRIG VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

* gate pull-up
XMP4 GATE DRV VDD VDD sg13_hv_pmos w=2000u l=0.45u ng=100

* rail sense, compensated divider, 0.6 of the rail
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

* gain stage, enabled by the flag
XRL1 VDD REGP VSS rppd w=0.5u l=39u b=3
XRL2 REGP REGN VSS rppd w=0.5u l=30u b=3
XMS REGN SENSE FOOT VSS sg13_hv_nmos w=3.9u l=4u
XMEN FOOT ARM VSS VSS sg13_hv_nmos w=2u l=0.5u
XMENT FOOT TRIG VSS VSS sg13_hv_nmos w=2u l=0.5u

* output stage
XMR GATE REGP VDD VDD sg13_hv_pmos w=2u l=1u
XMRN GATE REGN VSS VSS sg13_hv_nmos w=4u l=0.5u

* reset of the latch, REGN buffered
XMPR1 RSTN REGN VDD VDD sg13_hv_pmos w=0.5u l=2u
XMNR1 RSTN REGN VSS VSS sg13_hv_nmos w=8u l=0.5u

* arming flag
XMPA ARMB ARM VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNA ARMB ARM VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPB ARM ARMB VDD VDD sg13_hv_pmos w=0.5u l=4u
XMNB ARM ARMB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMSET ARMB TRIG VSS VSS sg13_hv_nmos w=2u l=0.5u
XMSETP ARM DRV VDD VDD sg13_hv_pmos w=1u l=0.5u
XMC1 ARM REGN CLR VSS sg13_hv_nmos w=1u l=0.5u
XMC2 CLR GLOW VSS VSS sg13_hv_nmos w=1u l=0.5u

* GATE-low detector
XMPG GLOW GATE VDD VDD sg13_hv_pmos w=0.5u l=8u
XMNG GLOW GATE VSS VSS sg13_hv_nmos w=4u l=0.5u

* GATE held down while disarmed
XMOFF GATE ARMB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2
XCARMB VDD ARMB cap_cmim w=8u l=8u

* VDD to GATE, 4.5 pF
XCF VDD GATE cap_cmim w=55u l=55u

.ends driver
