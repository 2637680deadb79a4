* trigger core
.subckt trigger VDD GATE VSS
Xtimer VDD RC VSS rc_timer
Xstage VDD RC TRIG VSS trigger_stage
Xdriver VDD TRIG GATE VSS driver
.ends trigger
