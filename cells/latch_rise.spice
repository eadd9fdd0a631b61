* Rising-edge set latch

* TSPC set latch with its data tied high. The kit's MOS wrapper computes
* junction areas from w, so as, ad, ps and pd are left out.
.subckt latch_rise tapin clr q2 q3 q vdd vss

* Invert the tap. This inverter is the only load on the tap, with the gate
* area of the former balanced buffer (0.65 um wide at L = 0.13 um). Its wide
* NMOS switches early in a rising edge and late in a falling one, which
* widens a narrow pulse.
xbp1 tapb tapin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xbn1 tapb tapin vss vss sg13_lv_nmos w=0.5u l=0.13u

* clock, skewed the same way
xbp2 clk tapb vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xbn2 clk tapb vss vss sg13_lv_nmos w=0.15u l=0.13u

* precharge, held off by every reset
xp1 y clk n1 vdd sg13_lv_pmos w=0.15u l=0.13u
xp2 n1 clr n2 vdd sg13_lv_pmos w=0.15u l=0.13u
xp3 n2 q2 n3 vdd sg13_lv_pmos w=0.15u l=0.13u
xp4 n3 q3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Discharge the precharged node on reset. It stays low while the clock is
* high after the reset ends, so the latch waits for the next rising edge.
xn1 y clr vss vss sg13_lv_nmos w=0.15u l=0.13u
xn2 y q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xn3 y q3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* hold the precharged node high once set
xp5 y qn vdd vdd sg13_lv_pmos w=0.15u l=0.3u

* Sink more leakage from the precharged node than its PMOS devices source.
* After a reset it floats low while the clock stays high, as in a locked ring,
* and at the fast corner it would otherwise rise and set the latch within
* tens of microseconds. A gated hold was tried and cost width or energy.
xn9 y vss vss vss sg13_lv_nmos w=0.5u l=0.13u

* evaluate, clock device next to qn
xp6 qn y vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn4 qn clk n4 vss sg13_lv_nmos w=0.35u l=0.13u
xn5 n4 y vss vss sg13_lv_nmos w=0.5u l=0.13u

* Keep qn. The local inverter's PMOS is twice its NMOS, so that it answers a
* partial discharge of qn. The low side returns through the arming device, so a
* reset turns it off and the precharge device lifts qn without a fight.
xp7 qk qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn6 qk qn vss vss sg13_lv_nmos w=0.15u l=0.13u
xp8 qn qk vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xn7 qn qk n4 vss sg13_lv_nmos w=0.15u l=0.13u

* output, buffered so that its load stays outside the keeper loop
xp9 qb qk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn8 qb qk vss vss sg13_lv_nmos w=0.15u l=0.13u
xp10 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn10 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends latch_rise
