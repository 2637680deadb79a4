* trigger core
.subckt trigger VDD GATE VSS
Xtimer VDD RC VSS rc_timer
Xstage VDD RC TRIG VSS RSTN ARMB trigger_stage
Xdriver VDD TRIG GATE VSS RSTN ARMB driver

* wire loads, about 60 um of Metal1 and Metal2 a node
XCRC RC VSS cparasitic c=5f
XCTRIG TRIG VSS cparasitic c=5f
.ends trigger
