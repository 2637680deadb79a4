* first stage and feedback of the trigger
.subckt trigger_stage VDD RC TRIG VSS

* INV1
* PMOS about 3 mA at V_SG = 2 V, so TRIG rises within the first nanosecond of an event
XMP1 TRIG RC VDD VDD sg13_hv_pmos w=48u l=0.45u ng=8
* NMOS puts the trip just above half the rail. The loop regulates where INV1 trips, and M_FB's
* low gain when hot turns a wider NMOS's lower trip into a level above 2.0 V at weak_hot.
XMN1 TRIG RC VSS VSS sg13_hv_nmos w=4u l=0.45u

* INV_FB
* Its trip sits 0.05 to 0.19 V above INV1's, so in an event's tail INV1 can regulate GATE
* while M_FB stays fully driven and the latch holds.
* strong PMOS, holds HOLD up against the divider
XMP2 HOLD RC VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2
* weak long NMOS raises the trip
XMN2 HOLD RC VSS VSS sg13_hv_nmos w=0.5u l=2u

* onset divider, 0.78 of HOLD
* M_FB's gate lands at 1.1 to 1.45 V at the release level, just above its zero-
* temperature-coefficient bias (1.0 to 1.1 V), so thresholds and not mobility set V_rel.
* Both legs are rhigh, so the ratio holds over temperature and corner. About 1.1 MOhm
* keeps the load off INV_FB, and the divider draws current only while HOLD is high.
XRF1 HOLD FBG VSS rhigh w=0.5u l=82u
XRF2 FBG VSS VSS rhigh w=0.5u l=290u

* M_FB
* long and weak: 13 to 17 uA at release against R_T's (V_rel - RC) / 50 kOhm
XMFB RC FBG VSS VSS sg13_hv_nmos w=2u l=3u

.ends trigger_stage
