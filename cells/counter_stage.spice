* Counter toggle stage

* TSPC toggle on the rising clock edge. The kit's MOS wrapper computes
* junction areas from w, so as, ad, ps and pd are left out.
.subckt counter_stage clk clr q qb vdd vss

* input latch, data from the inverted state
xp1 n1 qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp2 x clk n1 vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 x qn vss vss sg13_lv_nmos w=0.3u l=0.13u

* Precharge, held off by clr. The data device sits at the foot of the
* evaluate stack, so that the falling stack node does not couple into x.
xp3 y clk n2 vdd sg13_lv_pmos w=0.3u l=0.13u
xp4 n2 clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 y clk n3 vss sg13_lv_nmos w=0.8u l=0.13u
xn3 n3 x vss vss sg13_lv_nmos w=0.8u l=0.13u

* Discharge the precharged node on clr. It stays low while the clock is high
* after clr ends, so the stage holds 0 until the next rising edge.
xn4 y clr vss vss sg13_lv_nmos w=0.3u l=0.13u

* evaluate
xp5 qn y vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn5 qn clk n4 vss sg13_lv_nmos w=0.8u l=0.13u
xn6 n4 y vss vss sg13_lv_nmos w=1u l=0.13u

* outputs
xp6 q qn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn7 q qn vss vss sg13_lv_nmos w=0.3u l=0.13u
xp7 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn8 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* keeper, on a local inverter so that the output load does not slow it
xp8 qk qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn9 qk qn vss vss sg13_lv_nmos w=0.15u l=0.13u
xp10 qn qk vdd vdd sg13_lv_pmos w=0.15u l=1u
xn14 qn qk vss vss sg13_lv_nmos w=0.15u l=1u

* Hold the precharged node while the clock stays high, because the count
* can stop with a stage clock high for microseconds. The hold devices are
* 1 um long, since their gates switch with the count.
xp11 y qn vdd vdd sg13_lv_pmos w=0.15u l=1u
xn10 y clk n5 vss sg13_lv_nmos w=0.15u l=1u
xn11 n5 qn vss vss sg13_lv_nmos w=0.15u l=1u

* Hold the input latch low while the clock is high and the precharged node
* stayed high, the one clock-high state in which nothing else drives it.
xn12 x clk n6 vss sg13_lv_nmos w=0.15u l=1u
xn13 n6 y vss vss sg13_lv_nmos w=0.15u l=1u
.ends counter_stage
