* RC timer of the trigger
.subckt rc_timer VDD RC VSS

* timer, 50 kOhm x 0.79 pF = 40 ns drawn
* 192 squares of rppd at 260 Ohm/sq, plus two 70 Ohm heads
XRT VDD RC VSS rppd w=0.5u l=24u b=3
* 23 x 23 um of MIM at 1.5 fF/um2
XCT RC VSS cap_cmim w=23u l=23u

.ends rc_timer
