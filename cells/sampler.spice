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

* One latch a tap. Latch k clears on q(k+2) and q(k+3), so a latch that
* misses a dying pulse leaves no second run behind it.
xl0 tap0 clr q2 q3 q0 vdd vss latch_fall
xl1 tap1 clr q3 q4 q1 vdd vss latch_rise
xl2 tap2 clr q4 q5 q2 vdd vss latch_fall
xl3 tap3 clr q5 q6 q3 vdd vss latch_rise
xl4 tap4 clr q6 q7 q4 vdd vss latch_fall
xl5 tap5 clr q7 q8 q5 vdd vss latch_rise
xl6 tap6 clr q8 q9 q6 vdd vss latch_fall
xl7 tap7 clr q9 q10 q7 vdd vss latch_rise
xl8 tap8 clr q10 q11 q8 vdd vss latch_fall
xl9 tap9 clr q11 q12 q9 vdd vss latch_rise
xl10 tap10 clr q12 q13 q10 vdd vss latch_fall
xl11 tap11 clr q13 q14 q11 vdd vss latch_rise
xl12 tap12 clr q14 q15 q12 vdd vss latch_fall
xl13 tap13 clr q15 q16 q13 vdd vss latch_rise
xl14 tap14 clr q16 q17 q14 vdd vss latch_fall
xl15 tap15 clr q17 q18 q15 vdd vss latch_rise
xl16 tap16 clr q18 q19 q16 vdd vss latch_fall
xl17 tap17 clr q19 q20 q17 vdd vss latch_rise
xl18 tap18 clr q20 q21 q18 vdd vss latch_fall
xl19 tap19 clr q21 q22 q19 vdd vss latch_rise
xl20 tap20 clr q22 q23 q20 vdd vss latch_fall
xl21 tap21 clr q23 q24 q21 vdd vss latch_rise
xl22 tap22 clr q24 q25 q22 vdd vss latch_fall
xl23 tap23 clr q25 q26 q23 vdd vss latch_rise
xl24 tap24 clr q26 q27 q24 vdd vss latch_fall
xl25 tap25 clr q27 q28 q25 vdd vss latch_rise
xl26 tap26 clr q28 q29 q26 vdd vss latch_fall
xl27 tap27 clr q29 q30 q27 vdd vss latch_rise
xl28 tap28 clr q30 q31 q28 vdd vss latch_fall
xl29 tap29 clr q31 q0 q29 vdd vss latch_rise
xl30 tap30 clr q0 q1 q30 vdd vss latch_fall
xl31 tap31 clr q1 q2 q31 vdd vss latch_rise

* output wire, estimate for a 10 um pitch and the reset fan-out
cw0 q0 vss 3f
cw1 q1 vss 3f
cw2 q2 vss 3f
cw3 q3 vss 3f
cw4 q4 vss 3f
cw5 q5 vss 3f
cw6 q6 vss 3f
cw7 q7 vss 3f
cw8 q8 vss 3f
cw9 q9 vss 3f
cw10 q10 vss 3f
cw11 q11 vss 3f
cw12 q12 vss 3f
cw13 q13 vss 3f
cw14 q14 vss 3f
cw15 q15 vss 3f
cw16 q16 vss 3f
cw17 q17 vss 3f
cw18 q18 vss 3f
cw19 q19 vss 3f
cw20 q20 vss 3f
cw21 q21 vss 3f
cw22 q22 vss 3f
cw23 q23 vss 3f
cw24 q24 vss 3f
cw25 q25 vss 3f
cw26 q26 vss 3f
cw27 q27 vss 3f
cw28 q28 vss 3f
cw29 q29 vss 3f
cw30 q30 vss 3f
cw31 q31 vss 3f

* Buffer the counter clocks beside latches 31 and 15, so that those latches
* carry the same load as the others. Loaded by the counter, they set too
* slowly at slow and lost the race with their own reset.
xlap1 lap_b q31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlap2 lap_b q31 vss vss sg13_lv_nmos w=0.15u l=0.13u
xlap3 lap_clk lap_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlap4 lap_clk lap_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xhalf1 half_b q15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhalf2 half_b q15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhalf3 half_clk half_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xhalf4 half_clk half_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sampler
