* candidate
.subckt trigger_stage VDD RC TRIG VSS
XMP1 TRIG RC VDD VDD sg13_hv_pmos w=48u l=0.45u ng=8
XMN1 TRIG RC VSS VSS sg13_hv_nmos w=4u l=0.45u
XMP2 HOLD RC VDD VDD sg13_hv_pmos w=4u l=0.45u
XMN2 HOLD RC VSS VSS sg13_hv_nmos w=1u l=0.45u
XRH HOLD VSS VSS rppd w=0.5u l=192u
XRF1 HOLD FBG VSS rhigh w=0.5u l=130u
XRF2 FBG VSS VSS rhigh w=0.5u l=242u
XMFB RC FBG VSS VSS sg13_hv_nmos w=4.2u l=1.5u
.ends trigger_stage
