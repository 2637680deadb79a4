* jalon-clamp top level
.subckt jalon_clamp VDD VSS
Xtrig VDD GATE VSS trigger
X1 VDD GATE VSS clamp_slice
X2 VDD GATE VSS clamp_slice
X3 VDD GATE VSS clamp_slice
X4 VDD GATE VSS clamp_slice
X5 VDD GATE VSS clamp_slice
X6 VDD GATE VSS clamp_slice
X7 VDD GATE VSS clamp_slice
X8 VDD GATE VSS clamp_slice
X9 VDD GATE VSS clamp_slice
X10 VDD GATE VSS clamp_slice
X11 VDD GATE VSS clamp_slice
X12 VDD GATE VSS clamp_slice
X13 VDD GATE VSS clamp_slice
X14 VDD GATE VSS clamp_slice
X15 VDD GATE VSS clamp_slice
X16 VDD GATE VSS clamp_slice
.ends jalon_clamp
