* Counter overflow flag

* TSPC set latch with its data tied high, cleared by clr only. Its clock can
* rest high for microseconds, so the precharged node is held in both states.
* The kit's MOS wrapper computes junction areas from w, so as, ad, ps and pd
* are left out.
.subckt counter_flag clk clr q vdd vss

* precharge, held off by clr
xp1 y clk n1 vdd sg13_lv_pmos w=0.3u l=0.13u
xp2 n1 clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* Discharge the precharged node on clr. It stays low while the clock is high
* after clr ends, so the flag waits for the next rising edge.
xn1 y clr vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold the precharged node
xp3 y qn vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xn2 y clk n2 vss sg13_lv_nmos w=0.15u l=2u
xn3 n2 qn vss vss sg13_lv_nmos w=0.15u l=2u

* evaluate
xp4 qn y vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xn4 qn clk n3 vss sg13_lv_nmos w=0.8u l=0.13u
xn5 n3 y vss vss sg13_lv_nmos w=1u l=0.13u

* output
xp5 q qn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn6 q qn vss vss sg13_lv_nmos w=0.3u l=0.13u

* keeper, on a local inverter so that the output load does not slow it
xp6 qk qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn7 qk qn vss vss sg13_lv_nmos w=0.15u l=0.13u
xp7 qn qk vdd vdd sg13_lv_pmos w=0.15u l=1u
xn8 qn qk vss vss sg13_lv_nmos w=0.15u l=1u
.ends counter_flag
