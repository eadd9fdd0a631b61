* Ring coupling tile

* Elements 30 and 31 and the loop clear. Element 31 takes start_n on its
* side input and injects the low pulse as a high pulse on tap 31. Element
* 30 takes the inverted clear on its side input, so clr forces tap 30 high
* and the ring returns to idle within one lap.
.subckt coupling start_n clr tap29 tap30 tap31 vbn vbp vbnx vbpx vdd vss

* clear inverter
xcip clr_n clr vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin clr_n clr vss vss sg13_lv_nmos w=0.5u l=0.13u

* elements 30 and 31
xe30 tap29 clr_n tap30 vbn vbp vbnx vbpx vdd vss ring_even
xe31 tap30 start_n tap31 vbn vbp vbnx vbpx vdd vss ring_odd
.ends coupling
