* tapered driver of the clamp gate, with the tail regulator and its arming flag
.subckt driver VDD TRIG GATE VSS RSTN ARMB
* MOS junction areas come from the kit's wrapper, which computes as, ad, ps and pd from
* w, ng, z1 and z2 when as is 0.

* TRIG load, about 12.6 kOhm of rppd
* Holds TRIG down while a power-up ramp couples it up through INV2's PMOS. TRIG is low on
* a powered rail, so it draws nothing.
XRTRIG TRIG VSS VSS rppd w=0.5u l=24u

* INV2
* The wide PMOS puts the trip high, so the pull-up turns on only when TRIG is near the rail.
XMP3 DRV TRIG VDD VDD sg13_hv_pmos w=400u l=0.45u ng=20
* MP4's gate capacitance couples DRV up with the rail, so this NMOS must pull DRV down
* against it within the first nanosecond; wider than 200 um loads TRIG and is slower.
XMN3 DRV TRIG VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

* gate pull-up, sized by gate charge: about 15 pC into the array in 0.2 ns
* It has no NMOS of its own. Once TRIG has fallen, GATE is moved by the regulator alone
* while armed and held down by MOFF while disarmed.
XMP4 GATE DRV VDD VDD sg13_hv_pmos w=2000u l=0.45u ng=100

* rail sense, compensated divider, 0.6 of the rail
* 18 MOhm of rhigh units, 0.07 uA at 1.2 V. The caps set the tap's ratio from the event's
* first nanosecond on. CS1 is larger than the resistor ratio asks, because the rhigh bodies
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
* About 145 kOhm of rppd in two taps, low enough that REGN's pole stays high. MR hangs on the
* upper tap and MRN on REGN, so near V_reg both are close to their thresholds and the
* regulator's gm stays low, while a large error turns one of them fully on.
XRL1 VDD REGP VSS rppd w=0.5u l=39u b=3
XRL2 REGP REGN VSS rppd w=0.5u l=30u b=3
* a long device near the bias where its corners spread least; its width centres V_reg
XMS REGN SENSE FOOT VSS sg13_hv_nmos w=3.9u l=4u
* Off while disarmed, so REGN sits at the rail on a powered rail whatever MS's threshold.
* TRIG enables the stage too, because the flag takes a few nanoseconds to set.
XMEN FOOT ARM VSS VSS sg13_hv_nmos w=2u l=0.5u
XMENT FOOT TRIG VSS VSS sg13_hv_nmos w=2u l=0.5u

* output stage
* MR lifts GATE by a few uA when the rail is above V_reg. MRN pulls GATE down hard once REGN
* is at the rail of a dip, so the rail climbs back within 200 ns of a current step, and the
* rail's climb is that current over C_F and the array's C_GD.
XMR GATE REGP VDD VDD sg13_hv_pmos w=2u l=1u
XMRN GATE REGN VSS VSS sg13_hv_nmos w=4u l=0.5u

* latch enable
* Low while the rail is below V_reg. The wide NMOS against the weak PMOS puts the trip just
* above REGN's balance, so the enable falls as soon as MRN starts to pull GATE down.
XMPR1 RSTN REGN VDD VDD sg13_hv_pmos w=0.5u l=2u
XMNR1 RSTN REGN VSS VSS sg13_hv_nmos w=8u l=0.5u

* arming flag
* Set by TRIG, through both MSET and MSETP so that ARM is up within a nanosecond. Cleared
* by MC1 and MC2 once the rail is below V_reg with GATE down. MPB is weak so the clear wins,
* MPA is strong so ARMB follows the rail and the flag comes up disarmed on every power-up.
XMPA ARMB ARM VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNA ARMB ARM VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPB ARM ARMB VDD VDD sg13_hv_pmos w=0.5u l=4u
XMNB ARM ARMB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMSET ARMB TRIG VSS VSS sg13_hv_nmos w=2u l=0.5u
XMSETP ARM DRV VDD VDD sg13_hv_pmos w=1u l=0.5u
XMC1 ARM REGN CLR VSS sg13_hv_nmos w=1u l=0.5u
XMC2 CLR GLOW VSS VSS sg13_hv_nmos w=1u l=0.5u
* ARMB couples up with the rail from 0 V, before any MOS conducts
XCARMB VDD ARMB cap_cmim w=8u l=8u

* GATE-low detector
* The wide NMOS against the weak PMOS puts GLOW's trip well under the array's threshold.
XMPG GLOW GATE VDD VDD sg13_hv_pmos w=0.5u l=8u
XMNG GLOW GATE VSS VSS sg13_hv_nmos w=4u l=0.5u

* GATE held down while disarmed
* sinks the 40 uA that C_F and the array's C_GD carry on a 200 ns ramp to 1.32 V
XMOFF GATE ARMB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2

* VDD to GATE, 4.5 pF
* The loop's proportional path, with the array's C_GD. Less deepens the dip at each current
* step, more lifts GATE on a power-up ramp.
XCF VDD GATE cap_cmim w=55u l=55u

.ends driver
