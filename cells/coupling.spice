* Ring coupling tile

* Elements 30 and 31 and the loop clear. Element 31 takes start_n on its
* side input and injects the low pulse as a high pulse on tap 31. Element
* 30 takes the inverted clear on its side input, so clr forces tap 30 high
* and the ring returns to idle within one lap.
.subckt coupling start_n clr tap29 tap30 tap31 vbn vbp vbnx vbpx vdd vss

* clear inverter
xcip clr_n clr vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin clr_n clr vss vss sg13_lv_nmos w=0.5u l=0.13u

* Start stretcher. The weak pull-up of the second inverter delays the end
* of the low pulse on start_n, and the first inverter's pull-up, starved
* from vbp like the ring, delays its start. The first delay grows at slow
* and the second does not, so an input enters the ring about 60 ps wider at
* slow, above the widths at which a pulse shrinks faster as it nears its
* death, and about as wide as it came at typical, where wider pulses would
* only cost energy.
xsp0 start_s vbp vdd vdd sg13_lv_pmos w=1.15u l=0.2u
xsp1 start_a start_n start_s vdd sg13_lv_pmos w=1u l=0.13u
xsn1 start_a start_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp2 start_b start_a vdd vdd sg13_lv_pmos w=0.44u l=0.13u
xsn2 start_b start_a vss vss sg13_lv_nmos w=1.5u l=0.13u

* elements 30 and 31
xe30 tap29 clr_n tap30 vbn vbp vbnx vbpx vdd vss ring_even
xe31 tap30 start_b tap31 vbn vbp vbnx vbpx vdd vss ring_odd
.ends coupling
