* Rising-edge set latch

* TSPC latch with its data tied high. The kit's MOS wrapper computes junction
* areas from w, so as, ad, ps and pd are left out.
.subckt latch_rise tapin clr q2 q3 q vdd vss

* Buffer the tap. The evaluate stack loads only the edge that sets the
* latch, which made every element shrink 3 ps more in the ring. The
* balanced buffer loads both tap edges alike.
xbp1 tapb tapin vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xbn1 tapb tapin vss vss sg13_lv_nmos w=0.2u l=0.13u
xbp2 tap tapb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbn2 tap tapb vss vss sg13_lv_nmos w=0.15u l=0.13u

* Precharge, held off by every reset. The gap between passes leaves
* hundreds of picoseconds, so minimum devices do.
xp1 y tap n1 vdd sg13_lv_pmos w=0.15u l=0.13u
xp2 n1 clr n2 vdd sg13_lv_pmos w=0.15u l=0.13u
xp3 n2 q2 n3 vdd sg13_lv_pmos w=0.15u l=0.13u
xp4 n3 q3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Discharge the precharged node on reset. It stays low while the tap is high
* after the reset ends, so the latch waits for the next rising edge.
xn1 y clr vss vss sg13_lv_nmos w=0.15u l=0.13u
xn2 y q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xn3 y q3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* hold the precharged node high once set
xp5 y qn vdd vdd sg13_lv_pmos w=0.15u l=0.3u

* evaluate, tap device next to the output
xp6 qn y vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn4 qn tap n4 vss sg13_lv_nmos w=0.35u l=0.13u
xn5 n4 y vss vss sg13_lv_nmos w=0.35u l=0.13u

* output
xp7 q qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn6 q qn vss vss sg13_lv_nmos w=0.15u l=0.13u

* Keep qn, from a local inverter so that the output load does not slow it.
* The low side returns through the evaluate device on y, so a reset turns it
* off and the precharge device lifts qn without a fight.
xp8 qk qn vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn7 qk qn vss vss sg13_lv_nmos w=0.15u l=0.13u
xp9 qn qk vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xn8 qn qk n4 vss sg13_lv_nmos w=0.15u l=0.3u
.ends latch_rise
