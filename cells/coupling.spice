* Ring coupling tile

* Elements 30 and 31 and the loop clear. Element 31 takes start_n on its
* side input and injects the low pulse as a high pulse on tap 31. Element
* 30 takes the inverted clear on its side input, so clr forces tap 30 high
* and the ring returns to idle within one lap.
.subckt coupling start_n clr tap29 tap30 tap31 vbn vbp vbnx vbpx vdd vss

* clear inverter
xcip clr_n clr vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin clr_n clr vss vss sg13_lv_nmos w=0.5u l=0.13u

* Input buffer. Its edges are not starved and settle long before the
* shortest input ends, so every input loses the same width on its way in.
xsp1 start_a start_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn1 start_a start_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* Second inverter, sized for element 31's side gates and the start line.
* Its pull-up is the weaker side and holds the end of the pulse back, so
* an input leaves tap 31 only 10 to 14 ps narrower at typical and 23 to
* 39 ps at slow, which keeps the offset at slow inside its limit.
xsp2 start_b start_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsn2 start_b start_a vss vss sg13_lv_nmos w=1u l=0.13u

* elements 30 and 31
xe30 tap29 clr_n tap30 vbn vbp vbnx vbpx vdd vss ring_even
xe31 tap30 start_b tap31 vbn vbp vbnx vbpx vdd vss ring_odd
.ends coupling
