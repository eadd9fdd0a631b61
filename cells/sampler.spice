* Tap sampler

.include latch_rise.spice
.include latch_fall.spice

.subckt sampler
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ lap_clk half_clk vdd vss

* One latch a tap. Latch k clears on set(k+2) and set(k+3), so a latch
* that misses a dying pulse leaves no second run behind it. The pin q(k)
* shows set(k) while enable is high.
xl0 tap0 clr set2 set3 set0 enable q0 vdd vss latch_fall
xl1 tap1 clr set3 set4 set1 enable q1 vdd vss latch_rise
xl2 tap2 clr set4 set5 set2 enable q2 vdd vss latch_fall
xl3 tap3 clr set5 set6 set3 enable q3 vdd vss latch_rise
xl4 tap4 clr set6 set7 set4 enable q4 vdd vss latch_fall
xl5 tap5 clr set7 set8 set5 enable q5 vdd vss latch_rise
xl6 tap6 clr set8 set9 set6 enable q6 vdd vss latch_fall
xl7 tap7 clr set9 set10 set7 enable q7 vdd vss latch_rise
xl8 tap8 clr set10 set11 set8 enable q8 vdd vss latch_fall
xl9 tap9 clr set11 set12 set9 enable q9 vdd vss latch_rise
xl10 tap10 clr set12 set13 set10 enable q10 vdd vss latch_fall
xl11 tap11 clr set13 set14 set11 enable q11 vdd vss latch_rise
xl12 tap12 clr set14 set15 set12 enable q12 vdd vss latch_fall
xl13 tap13 clr set15 set16 set13 enable q13 vdd vss latch_rise
xl14 tap14 clr set16 set17 set14 enable q14 vdd vss latch_fall
xl15 tap15 clr set17 set18 set15 enable q15 vdd vss latch_rise
xl16 tap16 clr set18 set19 set16 enable q16 vdd vss latch_fall
xl17 tap17 clr set19 set20 set17 enable q17 vdd vss latch_rise
xl18 tap18 clr set20 set21 set18 enable q18 vdd vss latch_fall
xl19 tap19 clr set21 set22 set19 enable q19 vdd vss latch_rise
xl20 tap20 clr set22 set23 set20 enable q20 vdd vss latch_fall
xl21 tap21 clr set23 set24 set21 enable q21 vdd vss latch_rise
xl22 tap22 clr set24 set25 set22 enable q22 vdd vss latch_fall
xl23 tap23 clr set25 set26 set23 enable q23 vdd vss latch_rise
xl24 tap24 clr set26 set27 set24 enable q24 vdd vss latch_fall
xl25 tap25 clr set27 set28 set25 enable q25 vdd vss latch_rise
xl26 tap26 clr set28 set29 set26 enable q26 vdd vss latch_fall
xl27 tap27 clr set29 set30 set27 enable q27 vdd vss latch_rise
xl28 tap28 clr set30 set31 set28 enable q28 vdd vss latch_fall
xl29 tap29 clr set31 set0 set29 enable q29 vdd vss latch_rise
xl30 tap30 clr set0 set1 set30 enable q30 vdd vss latch_fall
xl31 tap31 clr set1 set2 set31 enable q31 vdd vss latch_rise

* reset wire, estimate for a 10 um pitch and the reset fan-out
cw0 set0 vss 3f
cw1 set1 vss 3f
cw2 set2 vss 3f
cw3 set3 vss 3f
cw4 set4 vss 3f
cw5 set5 vss 3f
cw6 set6 vss 3f
cw7 set7 vss 3f
cw8 set8 vss 3f
cw9 set9 vss 3f
cw10 set10 vss 3f
cw11 set11 vss 3f
cw12 set12 vss 3f
cw13 set13 vss 3f
cw14 set14 vss 3f
cw15 set15 vss 3f
cw16 set16 vss 3f
cw17 set17 vss 3f
cw18 set18 vss 3f
cw19 set19 vss 3f
cw20 set20 vss 3f
cw21 set21 vss 3f
cw22 set22 vss 3f
cw23 set23 vss 3f
cw24 set24 vss 3f
cw25 set25 vss 3f
cw26 set26 vss 3f
cw27 set27 vss 3f
cw28 set28 vss 3f
cw29 set29 vss 3f
cw30 set30 vss 3f
cw31 set31 vss 3f

* output wire to the macro's edge, estimate
cq0 q0 vss 3f
cq1 q1 vss 3f
cq2 q2 vss 3f
cq3 q3 vss 3f
cq4 q4 vss 3f
cq5 q5 vss 3f
cq6 q6 vss 3f
cq7 q7 vss 3f
cq8 q8 vss 3f
cq9 q9 vss 3f
cq10 q10 vss 3f
cq11 q11 vss 3f
cq12 q12 vss 3f
cq13 q13 vss 3f
cq14 q14 vss 3f
cq15 q15 vss 3f
cq16 q16 vss 3f
cq17 q17 vss 3f
cq18 q18 vss 3f
cq19 q19 vss 3f
cq20 q20 vss 3f
cq21 q21 vss 3f
cq22 q22 vss 3f
cq23 q23 vss 3f
cq24 q24 vss 3f
cq25 q25 vss 3f
cq26 q26 vss 3f
cq27 q27 vss 3f
cq28 q28 vss 3f
cq29 q29 vss 3f
cq30 q30 vss 3f
cq31 q31 vss 3f

* Buffer the counter clocks beside latches 31 and 15, so that those latches
* carry the same load as the others. Loaded by the counter, they set too
* slowly at slow and lost the race with their own reset.
xlap1 lap_b set31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlap2 lap_b set31 vss vss sg13_lv_nmos w=0.15u l=0.13u
xlap3 lap_clk lap_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlap4 lap_clk lap_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xhalf1 half_b set15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhalf2 half_b set15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhalf3 half_clk half_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xhalf4 half_clk half_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Settle timer. Each rise of a counter clock discharges the timer node for
* the delay of a slow inverter, and the long PMOS recharges it, so enable
* rises about 2.5 ns (3 ns at slow) after the last rise and stays low while
* the pulse runs. The rises come every half lap, at most 1.5 ns apart at
* slow. Only the rises count, because latch 31 or 15 can be left set, and
* its clock high, after the pulse has died.
xt1 timer lap_clk n8 vss sg13_lv_nmos w=0.5u l=0.13u
xt2 n8 lap_late vss vss sg13_lv_nmos w=0.5u l=0.13u
xt3 timer half_clk n9 vss sg13_lv_nmos w=0.5u l=0.13u
xt4 n9 half_late vss vss sg13_lv_nmos w=0.5u l=0.13u

* slow inverse of each clock
xt5 lap_late lap_clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xt6 lap_late lap_clk vss vss sg13_lv_nmos w=0.15u l=2u
xt7 half_late half_clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xt8 half_late half_clk vss vss sg13_lv_nmos w=0.15u l=2u

* recharge, timer capacitance and enable buffer
xt9 timer vss vdd vdd sg13_lv_pmos w=0.15u l=2u
xt10 vdd timer vdd vdd sg13_lv_pmos w=0.7u l=0.7u
xt11 timer_b timer vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xt12 timer_b timer vss vss sg13_lv_nmos w=0.15u l=0.13u
xt13 enable timer_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xt14 enable timer_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* enable wire along the latches, estimate
cwenable enable vss 10f
.ends sampler
