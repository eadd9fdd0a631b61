* Odd ring element

* Starved inverter for odd taps. It receives a low pulse, so the excess
* current goes to the pull-down, whose edge ends the pulse.
* The kit's MOS wrapper computes junction areas from w, so as, ad, ps and
* pd are left out.
.subckt ring_odd in out vbn vbp vbnx vbpx vdd vss

* starving devices, long L for current matching
xps np vbp vdd vdd sg13_lv_pmos w=24u l=1u
xns nn vbn vss vss sg13_lv_nmos w=6u l=1u

* trimmed excess on the pull-down, wide for weak inversion
xnx nn vbnx vss vss sg13_lv_nmos w=4u l=1u

* dummy of the even element's excess device, held off
xpd np vdd vdd vdd sg13_lv_pmos w=16u l=1u

* Switches at L = 0.15 um. At the minimum L the element delay fell to 44 ps
* at the fast corner and a lap under 1.5 ns, shorter than the widest input.
xsp out in np vdd sg13_lv_pmos w=2u l=0.15u
xsn out in nn vss sg13_lv_nmos w=0.7u l=0.15u

* tap wire, estimate for a 10 um tile pitch
cw out vss 2f
.ends ring_odd
