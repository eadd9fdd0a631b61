* Odd ring element

* Starved gate for odd taps. It receives a low pulse, so the trimmed excess
* goes to the pull-down, whose edge ends the pulse. Sizes and side input as
* in ring_even.
* The kit's MOS wrapper computes junction areas from w, so as, ad, ps and
* pd are left out.
.subckt ring_odd in side out vbn vbp vbnx vbpx vdd vss

* starving devices, 300 uA
xps np vbp vdd vdd sg13_lv_pmos w=16u l=0.2u
xns nn vbn foot vss sg13_lv_nmos w=6u l=0.2u

* trimmed excess on the pull-down
xnx nn vbnx foot vss sg13_lv_nmos w=2u l=0.2u

* dummy of the even element's excess device, held off
xpd np vdd vdd vdd sg13_lv_pmos w=4u l=0.2u

* input switches
xsp out in np vdd sg13_lv_pmos w=2.75u l=0.13u
xsn out in nn vss sg13_lv_nmos w=2u l=0.13u

* side input
xss out side np vdd sg13_lv_pmos w=2u l=0.13u
xsf foot side vss vss sg13_lv_nmos w=6u l=0.13u

.ends ring_odd
