* first stage and feedback of the trigger
.subckt trigger_stage VDD RC TRIG VSS

* INV1
* PMOS about 3 mA at V_SG = 2 V, so TRIG rises within the first nanosecond of an event
XMP1 TRIG RC VDD VDD sg13_hv_pmos w=48u l=0.45u ng=8
* NMOS sets the trip near half the rail
XMN1 TRIG RC VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* INV_FB
* Drives M_FB from RC with a higher trip than INV1, so M_FB stays fully driven while
* INV1 regulates GATE near V_rel and the hold point does not move with TRIG.
XMP2 HOLD RC VDD VDD sg13_hv_pmos w=8u l=0.45u
XMN2 HOLD RC VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* onset divider, 0.6 of HOLD
* Puts M_FB's gate near its zero-temperature-coefficient bias (about 1.0 V) at V_rel.
* rhigh on both legs, so the ratio does not move with temperature or corner.
XRF1 HOLD FBG VSS rhigh w=0.5u l=30u
XRF2 FBG VSS VSS rhigh w=0.5u l=45u

* M_FB
* long and weak: about 12 uA at V_GS = 1.0 V against R_T's (V_rel - RC) / 50 kOhm
XMFB RC FBG VSS VSS sg13_hv_nmos w=3u l=2u

.ends trigger_stage
