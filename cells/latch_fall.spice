* Falling-edge set latch

.subckt latch_fall tapin clr q2 q3 q enable out vdd vss

* Tap inverter into the clock, the only load on the tap. Its gate area is that
* of the former balanced buffer, and its wide PMOS switches early in a falling
* edge and late in a rising one, which widens a narrow pulse.
xbp1 clk tapin vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbn1 clk tapin vss vss sg13_lv_nmos w=0.15u l=0.13u

* precharge, or hold while set
xp1 n1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp5 n1 qn vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* reset cut, first reset next to y
xp2 n2 clr n1 vdd sg13_lv_pmos w=0.15u l=0.13u
xp4 n3 q3 n2 vdd sg13_lv_pmos w=0.15u l=0.13u
xp3 y q2 n3 vdd sg13_lv_pmos w=0.15u l=0.13u

* reset discharge
xn1 y clr vss vss sg13_lv_nmos w=0.15u l=0.13u
xn2 y q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xn3 y q3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* Leakage sink, so that a cleared latch whose tap rests low stays clear
xn9 y vss vss vss sg13_lv_nmos w=0.3u l=0.13u

* evaluate, wide at the foot for the slower clock
xp6 qn y vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn4 qn clk n4 vss sg13_lv_nmos w=0.3u l=0.13u
xn5 n4 y vss vss sg13_lv_nmos w=0.5u l=0.13u

* output
xp7 q qn vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xn6 q qn vss vss sg13_lv_nmos w=0.15u l=0.13u

* keeper, high side off while clocked
xp9 n5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp8 qn q n5 vdd sg13_lv_pmos w=0.15u l=0.13u
xn7 qn q n4 vss sg13_lv_nmos w=0.15u l=0.13u

* Output gate. While enable is low it holds the pin low and no node of it
* moves as q cycles once a lap, so only the state that the pulse leaves
* charges the next stage. The enable device sits at the output and the q
* device at the rail, so that their middle node stays discharged.
xp10 outn q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp11 outn enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn10 outn enable n6 vss sg13_lv_nmos w=0.15u l=0.13u
xn11 n6 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xp12 out outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn12 out outn vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends latch_fall
