* Pulse-shrinking ring

* Element k drives tap k from tap k-1. Even elements 0..30 and odd elements
* 1..29 are starved inverters, element 31 is the coupling tile.
.include ring_even.spice
.include ring_odd.spice
.include coupling.spice

.subckt ring start_n clr vbp vbn vbpx vbnx tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd vss
xe0 tap31 tap0 vbn vbp vbnx vbpx vdd vss ring_even
xe1 tap0 tap1 vbn vbp vbnx vbpx vdd vss ring_odd
xe2 tap1 tap2 vbn vbp vbnx vbpx vdd vss ring_even
xe3 tap2 tap3 vbn vbp vbnx vbpx vdd vss ring_odd
xe4 tap3 tap4 vbn vbp vbnx vbpx vdd vss ring_even
xe5 tap4 tap5 vbn vbp vbnx vbpx vdd vss ring_odd
xe6 tap5 tap6 vbn vbp vbnx vbpx vdd vss ring_even
xe7 tap6 tap7 vbn vbp vbnx vbpx vdd vss ring_odd
xe8 tap7 tap8 vbn vbp vbnx vbpx vdd vss ring_even
xe9 tap8 tap9 vbn vbp vbnx vbpx vdd vss ring_odd
xe10 tap9 tap10 vbn vbp vbnx vbpx vdd vss ring_even
xe11 tap10 tap11 vbn vbp vbnx vbpx vdd vss ring_odd
xe12 tap11 tap12 vbn vbp vbnx vbpx vdd vss ring_even
xe13 tap12 tap13 vbn vbp vbnx vbpx vdd vss ring_odd
xe14 tap13 tap14 vbn vbp vbnx vbpx vdd vss ring_even
xe15 tap14 tap15 vbn vbp vbnx vbpx vdd vss ring_odd
xe16 tap15 tap16 vbn vbp vbnx vbpx vdd vss ring_even
xe17 tap16 tap17 vbn vbp vbnx vbpx vdd vss ring_odd
xe18 tap17 tap18 vbn vbp vbnx vbpx vdd vss ring_even
xe19 tap18 tap19 vbn vbp vbnx vbpx vdd vss ring_odd
xe20 tap19 tap20 vbn vbp vbnx vbpx vdd vss ring_even
xe21 tap20 tap21 vbn vbp vbnx vbpx vdd vss ring_odd
xe22 tap21 tap22 vbn vbp vbnx vbpx vdd vss ring_even
xe23 tap22 tap23 vbn vbp vbnx vbpx vdd vss ring_odd
xe24 tap23 tap24 vbn vbp vbnx vbpx vdd vss ring_even
xe25 tap24 tap25 vbn vbp vbnx vbpx vdd vss ring_odd
xe26 tap25 tap26 vbn vbp vbnx vbpx vdd vss ring_even
xe27 tap26 tap27 vbn vbp vbnx vbpx vdd vss ring_odd
xe28 tap27 tap28 vbn vbp vbnx vbpx vdd vss ring_even
xe29 tap28 tap29 vbn vbp vbnx vbpx vdd vss ring_odd
xe30 tap29 tap30 vbn vbp vbnx vbpx vdd vss ring_even
xc31 start_n tap30 clr tap31 vbn vbp vbnx vbpx vdd vss coupling
.ends ring
