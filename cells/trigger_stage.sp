* first stage and latch of the trigger
.subckt trigger_stage VDD RC TRIG VSS RSTN ARMB

* INV1
* PMOS about 3 mA at V_SG = 2 V, so TRIG rises within the first nanosecond of an event
XMP1 TRIG RC VDD VDD sg13_hv_pmos w=48u l=0.45u ng=8
* NMOS puts the trip just above half the rail
XMN1 TRIG RC VSS VSS sg13_hv_nmos w=4u l=0.45u

* INV_FB
* Its trip must sit at least 20 mV below INV1's, so the latch lets go and RC snaps to the
* rail before TRIG moves. The weak PMOS against the pull-down resistor puts it 50 to 115 mV
* below INV1's over the corners and seeds.
XMP2 HOLD RC VDD VDD sg13_hv_pmos w=4u l=0.45u
XMN2 HOLD RC VSS VSS sg13_hv_nmos w=1u l=0.45u
* HOLD load, about 100 kOhm; draws only while the latch holds
XRH HOLD VSS VSS rppd w=0.5u l=192u

* onset divider, 0.64 of HOLD
* M_FB's gate lands near its zero-temperature-coefficient bias at release, so thresholds and
* not mobility set V_rel. Both legs are rhigh, so the ratio holds over temperature and corner.
XRF1 HOLD FBG VSS rhigh w=0.5u l=138u
XRF2 FBG VSS VSS rhigh w=0.5u l=242u

* M_FB
* sets V_rel against R_T; the top leg of the divider centres V_rel over the corners
XMFB RC FBG FBS VSS sg13_hv_nmos w=4.2u l=1.5u

* latch enable
* The regulator turns it off while the rail is below V_reg, so M_FB lets RC go. It switches
* M_FB's source rather than its gate, because FBG then follows HOLD from the event's start and
* M_FB holds RC as soon as the enable rises; FBG alone needs 5 to 9 ns through the divider.
* At 4u/0.5u it raises M_FB's own release level by about 45 mV.
XMLE FBS RSTN VSS VSS sg13_hv_nmos w=4u l=0.5u

* RC pull-up while armed and the latch is disabled
* Helps R_T lift RC once the rail falls below V_reg, so TRIG falls within 50 ns of the step
* instead of after a slow creep of RC. ARMB keeps it off on a powered rail without an event,
* where it would fight the timer at an event's first nanoseconds.
XMPU1 PU ARMB VDD VDD sg13_hv_pmos w=1u l=0.5u
XMPU2 RC RSTN PU VDD sg13_hv_pmos w=1u l=0.5u

.ends trigger_stage
