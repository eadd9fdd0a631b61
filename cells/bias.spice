* Bias generators

* Thirty-two devices in series stand for one long device. Each segment
* keeps the ring's starving L of 0.2 um, so the generators follow the ring's
* short-channel threshold across corners. Single long devices moved the
* NMOS to PMOS edge-current ratio by 15 to 50% at slow and fast. Sixteen
* segments gave the same ratio, but their mismatch split even and odd
* shrinks by up to 4 ps; thirty-two of twice the width have four times the
* gate area. Sixty-four of four times the width left the slow operating
* point of the converter decks without a solution (singular matrix).
.subckt bias_group_p d g s b w=1u
x0 d g n1 b sg13_lv_pmos w={w} l=0.2u
x1 n1 g n2 b sg13_lv_pmos w={w} l=0.2u
x2 n2 g n3 b sg13_lv_pmos w={w} l=0.2u
x3 n3 g n4 b sg13_lv_pmos w={w} l=0.2u
x4 n4 g n5 b sg13_lv_pmos w={w} l=0.2u
x5 n5 g n6 b sg13_lv_pmos w={w} l=0.2u
x6 n6 g n7 b sg13_lv_pmos w={w} l=0.2u
x7 n7 g n8 b sg13_lv_pmos w={w} l=0.2u
x8 n8 g n9 b sg13_lv_pmos w={w} l=0.2u
x9 n9 g n10 b sg13_lv_pmos w={w} l=0.2u
x10 n10 g n11 b sg13_lv_pmos w={w} l=0.2u
x11 n11 g n12 b sg13_lv_pmos w={w} l=0.2u
x12 n12 g n13 b sg13_lv_pmos w={w} l=0.2u
x13 n13 g n14 b sg13_lv_pmos w={w} l=0.2u
x14 n14 g n15 b sg13_lv_pmos w={w} l=0.2u
x15 n15 g s b sg13_lv_pmos w={w} l=0.2u
.ends bias_group_p

.subckt bias_stack_p d g s b w=1u
x0 d g m1 b bias_group_p w={w}
x1 m1 g s b bias_group_p w={w}
.ends bias_stack_p

.subckt bias_group_n d g s b w=1u
x0 d g n1 b sg13_lv_nmos w={w} l=0.2u
x1 n1 g n2 b sg13_lv_nmos w={w} l=0.2u
x2 n2 g n3 b sg13_lv_nmos w={w} l=0.2u
x3 n3 g n4 b sg13_lv_nmos w={w} l=0.2u
x4 n4 g n5 b sg13_lv_nmos w={w} l=0.2u
x5 n5 g n6 b sg13_lv_nmos w={w} l=0.2u
x6 n6 g n7 b sg13_lv_nmos w={w} l=0.2u
x7 n7 g n8 b sg13_lv_nmos w={w} l=0.2u
x8 n8 g n9 b sg13_lv_nmos w={w} l=0.2u
x9 n9 g n10 b sg13_lv_nmos w={w} l=0.2u
x10 n10 g n11 b sg13_lv_nmos w={w} l=0.2u
x11 n11 g n12 b sg13_lv_nmos w={w} l=0.2u
x12 n12 g n13 b sg13_lv_nmos w={w} l=0.2u
x13 n13 g n14 b sg13_lv_nmos w={w} l=0.2u
x14 n14 g n15 b sg13_lv_nmos w={w} l=0.2u
x15 n15 g s b sg13_lv_nmos w={w} l=0.2u
.ends bias_group_n

.subckt bias_stack_n d g s b w=1u
x0 d g m1 b bias_group_n w={w}
x1 m1 g s b bias_group_n w={w}
.ends bias_stack_n

* Four segments in series for the excess generators, whose single small
* devices split the even and odd excess currents by several percent
.subckt bias_quad_p d g s b w=1u
x0 d g n1 b sg13_lv_pmos w={w} l=0.2u
x1 n1 g n2 b sg13_lv_pmos w={w} l=0.2u
x2 n2 g n3 b sg13_lv_pmos w={w} l=0.2u
x3 n3 g s b sg13_lv_pmos w={w} l=0.2u
.ends bias_quad_p

.subckt bias_quad_n d g s b w=1u
x0 d g n1 b sg13_lv_nmos w={w} l=0.2u
x1 n1 g n2 b sg13_lv_nmos w={w} l=0.2u
x2 n2 g n3 b sg13_lv_nmos w={w} l=0.2u
x3 n3 g s b sg13_lv_nmos w={w} l=0.2u
.ends bias_quad_n

* Junction areas are left at zero on purpose, so that the kit's wrapper
* computes them from w.
.subckt bias ibias ix vbp vbn vbpx vbnx vref vdd vss

* Bench current diode, five units against two in series below. A 10 uA
* bench current keeps the generators at 1 uA and halves its share of the
* conversion energy.
xmi0 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi1 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi2 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi3 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi4 ibias ibias vss vss sg13_lv_nmos w=5u l=10u

* 1 uA into the vbp generator, two units in series
xmn1a vbp ibias mn1 vss sg13_lv_nmos w=5u l=10u
xmn1b mn1 ibias vss vss sg13_lv_nmos w=5u l=10u

* vbp generator, 1 uA for 300 uA in the ring's 16u/0.2u starving PMOS
xgp vbp vbp vdd vdd bias_stack_p w=1.6u

* copy of the vbp generator current into the vbn generator
xmp2 vbn vbp vdd vdd bias_stack_p w=1.6u

* vbn generator, 1 uA for 300 uA in the ring's 6u/0.2u starving NMOS.
* Segments of 0.88 um put the NMOS edge current within 1% of the PMOS one
* at typical and slow and 3.5% low at fast, where 0.9 um left it 2.8, 1.5
* and 5.4% low, a parity split that no trim removes.
xgn vbn vbn vss vss bias_stack_n w=0.88u

* 0.8 uA into the DAC reference
xmp3 vref vbp vdd vdd bias_stack_p w=1.28u

* DAC reference, eight DAC unit devices at 0.1 uA each
xur0 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur1 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur2 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur3 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur4 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur5 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur6 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur7 vref vref vss vss sg13_lv_nmos w=0.7u l=7u

* Excess generators from segments at the ring's excess-device L, so that the
* ratio to the ring holds across codes: about 34 uA in the ring's 4u/0.2u PMOS and 30 uA
* in its 2u/0.2u NMOS for 4.2 uA of DAC current at 42 units. The vbpx diode is
* 0.49 um against 0.56 um (one segment's width over four) for the copy into vbnx, which raises both excess
* currents by a seventh, so that the narrow-switch ring reaches 4 ps near the
* middle of the trim range.

* vbpx generator, diode-connected through xtn and xtp
xgx ix vbpx vdd vdd bias_quad_p w=1.96u

* Close the vbpx diode through a pass gate rather than a wire, because ix
* and vbpx are separate ports. It carries no DC current.
xtn ix vdd vbpx vss sg13_lv_nmos w=1u l=0.13u
xtp ix vss vbpx vdd sg13_lv_pmos w=1u l=0.13u

* Idac again into the vbnx generator, a copy of the vbpx generator
xcy vbnx vbpx vdd vdd bias_quad_p w=2.24u

* vbnx generator
xgy vbnx vbnx vss vss bias_quad_n w=1.28u

* decoupling, about 11 fF/um2 in inversion
xdn vss vbn vss vss sg13_lv_nmos w=10u l=10u
xdp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u
xdpx1 vdd vbpx vdd vdd sg13_lv_pmos w=10u l=10u
xdpx2 vdd vbpx vdd vdd sg13_lv_pmos w=10u l=10u
xdnx1 vss vbnx vss vss sg13_lv_nmos w=10u l=10u
xdnx2 vss vbnx vss vss sg13_lv_nmos w=10u l=10u
.ends bias
