* DIGIT converter core

* The blocks come from their own files (bias, trim_dac, ring, sampler and
* counter), which the deck or the sign-off tool includes beside this one.

.subckt digit_core ibias start_n clr trim0 trim1 trim2 trim3 trim4 trim5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ cnt0 cnt1 cnt2 cnt3 half ovf vdd vss

* bias lines and trim
xbias ibias ix vbp vbn vbpx vbnx vref vdd vss bias
xdac vref trim0 trim1 trim2 trim3 trim4 trim5 ix vdd vss trim_dac

* ring, sample latches and lap counter
xring start_n clr vbp vbn vbpx vbnx
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd vss ring
xsampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 lap_clk half_clk vdd vss sampler
xcounter lap_clk half_clk clr cnt0 cnt1 cnt2 cnt3 half ovf vdd vss counter

* Counter clock wires run the length of the ring, estimate
cwclk lap_clk vss 5f
cwhalf half_clk vss 5f
.ends digit_core
