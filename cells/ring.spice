* Pulse-shrinking ring

* Element k drives tap k from tap k-1. Elements 0 to 29 are starved gates
* with their side input tied high, elements 30 and 31 form the coupling tile.
.include ring_even.spice
.include ring_odd.spice
.include coupling.spice

.subckt ring start_n clr vbp vbn vbpx vbnx tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd vss
xe0 tap31 vdd tap0 vbn vbp vbnx vbpx vdd vss ring_even
xe1 tap0 vdd tap1 vbn vbp vbnx vbpx vdd vss ring_odd
xe2 tap1 vdd tap2 vbn vbp vbnx vbpx vdd vss ring_even
xe3 tap2 vdd tap3 vbn vbp vbnx vbpx vdd vss ring_odd
xe4 tap3 vdd tap4 vbn vbp vbnx vbpx vdd vss ring_even
xe5 tap4 vdd tap5 vbn vbp vbnx vbpx vdd vss ring_odd
xe6 tap5 vdd tap6 vbn vbp vbnx vbpx vdd vss ring_even
xe7 tap6 vdd tap7 vbn vbp vbnx vbpx vdd vss ring_odd
xe8 tap7 vdd tap8 vbn vbp vbnx vbpx vdd vss ring_even
xe9 tap8 vdd tap9 vbn vbp vbnx vbpx vdd vss ring_odd
xe10 tap9 vdd tap10 vbn vbp vbnx vbpx vdd vss ring_even
xe11 tap10 vdd tap11 vbn vbp vbnx vbpx vdd vss ring_odd
xe12 tap11 vdd tap12 vbn vbp vbnx vbpx vdd vss ring_even
xe13 tap12 vdd tap13 vbn vbp vbnx vbpx vdd vss ring_odd
xe14 tap13 vdd tap14 vbn vbp vbnx vbpx vdd vss ring_even
xe15 tap14 vdd tap15 vbn vbp vbnx vbpx vdd vss ring_odd
xe16 tap15 vdd tap16 vbn vbp vbnx vbpx vdd vss ring_even
xe17 tap16 vdd tap17 vbn vbp vbnx vbpx vdd vss ring_odd
xe18 tap17 vdd tap18 vbn vbp vbnx vbpx vdd vss ring_even
xe19 tap18 vdd tap19 vbn vbp vbnx vbpx vdd vss ring_odd
xe20 tap19 vdd tap20 vbn vbp vbnx vbpx vdd vss ring_even
xe21 tap20 vdd tap21 vbn vbp vbnx vbpx vdd vss ring_odd
xe22 tap21 vdd tap22 vbn vbp vbnx vbpx vdd vss ring_even
xe23 tap22 vdd tap23 vbn vbp vbnx vbpx vdd vss ring_odd
xe24 tap23 vdd tap24 vbn vbp vbnx vbpx vdd vss ring_even
xe25 tap24 vdd tap25 vbn vbp vbnx vbpx vdd vss ring_odd
xe26 tap25 vdd tap26 vbn vbp vbnx vbpx vdd vss ring_even
xe27 tap26 vdd tap27 vbn vbp vbnx vbpx vdd vss ring_odd
xe28 tap27 vdd tap28 vbn vbp vbnx vbpx vdd vss ring_even
xe29 tap28 vdd tap29 vbn vbp vbnx vbpx vdd vss ring_odd
xc start_n clr tap29 tap30 tap31 vbn vbp vbnx vbpx vdd vss coupling
.ends ring
