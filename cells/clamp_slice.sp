* one slice of the clamp array
.subckt clamp_slice VDD GATE VSS
* 18 fingers of 25 um at L = 0.5 um, 450 um a slice
* Junction areas come from the kit's MOS wrapper (as = 0), with sources at both ends.
XMC VDD GATE VSS VSS sg13_hv_nmos w=450u l=0.5u ng=18
.ends clamp_slice
