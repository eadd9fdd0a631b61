* Ring coupling tile

* Element 31 of the ring: a starved NAND of odd type that injects the low
* start_n pulse as a high pulse on tap 31, and the loop clear.
* The kit's MOS wrapper computes junction areas from w, so as, ad, ps and
* pd are left out.
.subckt coupling start_n tap30 clr tap31 vbn vbp vbnx vbpx vdd vss

* starving devices and excess, as in ring_odd
xps np vbp vdd vdd sg13_lv_pmos w=24u l=1u
xns nn vbn vss vss sg13_lv_nmos w=6u l=1u
xnx nn vbnx vss vss sg13_lv_nmos w=4u l=1u
xpd np vdd vdd vdd sg13_lv_pmos w=16u l=1u

* pull-up switches in parallel
xspr tap31 tap30 np vdd sg13_lv_pmos w=2u l=0.15u
xsps tap31 start_n np vdd sg13_lv_pmos w=2u l=0.15u

* Series pull-down. Its width was set in the ring with the sampler as load,
* so that element 30, this NAND and element 0 together shrink a pulse as much
* as any three other elements: 1.4u made each lap lose 25 ps more here, 0.7u
* 31 ps less. The ring input sits next to the output like in the elements.
xsnr tap31 tap30 mid vss sg13_lv_nmos w=1u l=0.15u
xsns mid start_n nn vss sg13_lv_nmos w=1u l=0.15u

* clear inverter
xcip clr_n clr vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin clr_n clr vss vss sg13_lv_nmos w=0.5u l=0.13u

* Clear pull-up on tap 30. It must beat element 30's starved pull-down
* (about 150 uA) in a locked ring, so it is sized for about 400 uA.
xclr tap30 clr_n vdd vdd sg13_lv_pmos w=3u l=0.13u

* tap wire, estimate for a 10 um tile pitch
cw tap31 vss 2f
.ends coupling
