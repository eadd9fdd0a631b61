* Startup bench

.include cells/digit_core.spice

* supply, bench currents and trim code 0
vdd vdd 0 {vdd}
ibias_source_a vdd ibias_drive_a 10u
ribias_a ibias_drive_a ibias_a 1k
ibias_source_b vdd ibias_drive_b 10u
ribias_b ibias_drive_b ibias_b 1k
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k
rtrim4 trim_drive trim4 1k
rtrim5 trim_drive trim5 1k

* Core a powers up with clr low, is cleared, idles, takes a 10 ns input
* that must lock the ring, and is cleared again.
vclear_a clear_drive_a 0 pwl(0 0 1n 0 1.04n {vdd} 7n {vdd} 7.04n 0 25n 0 25.04n {vdd} 31n {vdd} 31.04n 0)
rclear_a clear_drive_a clr_a 1k
vstart_a start_drive_a 0 pwl(0 {vdd} 14n {vdd} 14.04n 0 24n 0 24.04n {vdd})
rstart_a start_drive_a start_a 1k
xa ibias_a start_a clr_a trim0 trim1 trim2 trim3 trim4 trim5
+ a_q0 a_q1 a_q2 a_q3 a_q4 a_q5 a_q6 a_q7 a_q8 a_q9 a_q10 a_q11 a_q12 a_q13 a_q14 a_q15 a_q16 a_q17 a_q18 a_q19 a_q20 a_q21 a_q22 a_q23 a_q24 a_q25 a_q26 a_q27 a_q28 a_q29 a_q30 a_q31
+ a_cnt0 a_cnt1 a_cnt2 a_cnt3 a_half a_ovf vdd 0 digit_core

* Core b holds start_n low through the operating point, so it powers up
* locked, and is then cleared.
vclear_b clear_drive_b 0 pwl(0 0 2n 0 2.04n {vdd} 8n {vdd} 8.04n 0)
rclear_b clear_drive_b clr_b 1k
vstart_b start_drive_b 0 pwl(0 0 1n 0 1.04n {vdd})
rstart_b start_drive_b start_b 1k
xb ibias_b start_b clr_b trim0 trim1 trim2 trim3 trim4 trim5
+ b_q0 b_q1 b_q2 b_q3 b_q4 b_q5 b_q6 b_q7 b_q8 b_q9 b_q10 b_q11 b_q12 b_q13 b_q14 b_q15 b_q16 b_q17 b_q18 b_q19 b_q20 b_q21 b_q22 b_q23 b_q24 b_q25 b_q26 b_q27 b_q28 b_q29 b_q30 b_q31
+ b_cnt0 b_cnt1 b_cnt2 b_cnt3 b_half b_ovf vdd 0 digit_core

* Guide the operating point. A bistable loop otherwise leaves the solver a
* metastable point to wander into at some corners.
.nodeset v(xa.tap0)={vdd} v(xa.tap1)=0 v(xa.tap2)={vdd} v(xa.tap3)=0 v(xa.tap4)={vdd} v(xa.tap5)=0 v(xa.tap6)={vdd} v(xa.tap7)=0 v(xa.tap8)={vdd} v(xa.tap9)=0 v(xa.tap10)={vdd} v(xa.tap11)=0 v(xa.tap12)={vdd} v(xa.tap13)=0 v(xa.tap14)={vdd} v(xa.tap15)=0 v(xa.tap16)={vdd} v(xa.tap17)=0 v(xa.tap18)={vdd} v(xa.tap19)=0 v(xa.tap20)={vdd} v(xa.tap21)=0 v(xa.tap22)={vdd} v(xa.tap23)=0 v(xa.tap24)={vdd} v(xa.tap25)=0 v(xa.tap26)={vdd} v(xa.tap27)=0 v(xa.tap28)={vdd} v(xa.tap29)=0 v(xa.tap30)={vdd} v(xa.tap31)=0
.nodeset v(xb.tap0)=0 v(xb.tap1)={vdd} v(xb.tap2)=0 v(xb.tap3)={vdd} v(xb.tap4)=0 v(xb.tap5)={vdd} v(xb.tap6)=0 v(xb.tap7)={vdd} v(xb.tap8)=0 v(xb.tap9)={vdd} v(xb.tap10)=0 v(xb.tap11)={vdd} v(xb.tap12)=0 v(xb.tap13)={vdd} v(xb.tap14)=0 v(xb.tap15)={vdd} v(xb.tap16)=0 v(xb.tap17)={vdd} v(xb.tap18)=0 v(xb.tap19)={vdd} v(xb.tap20)=0 v(xb.tap21)={vdd} v(xb.tap22)=0 v(xb.tap23)={vdd} v(xb.tap24)=0 v(xb.tap25)={vdd} v(xb.tap26)=0 v(xb.tap27)={vdd} v(xb.tap28)=0 v(xb.tap29)={vdd} v(xb.tap30)=0 v(xb.tap31)={vdd}
.nodeset v(a_q0)=0 v(a_q1)=0 v(a_q2)=0 v(a_q3)=0 v(a_q4)=0 v(a_q5)=0 v(a_q6)=0 v(a_q7)=0 v(a_q8)=0 v(a_q9)=0 v(a_q10)=0 v(a_q11)=0 v(a_q12)=0 v(a_q13)=0 v(a_q14)=0 v(a_q15)=0 v(a_q16)=0 v(a_q17)=0 v(a_q18)=0 v(a_q19)=0 v(a_q20)=0 v(a_q21)=0 v(a_q22)=0 v(a_q23)=0 v(a_q24)=0 v(a_q25)=0 v(a_q26)=0 v(a_q27)=0 v(a_q28)=0 v(a_q29)=0 v(a_q30)=0 v(a_q31)=0
.nodeset v(b_q0)=0 v(b_q1)=0 v(b_q2)=0 v(b_q3)=0 v(b_q4)=0 v(b_q5)=0 v(b_q6)=0 v(b_q7)=0 v(b_q8)=0 v(b_q9)=0 v(b_q10)=0 v(b_q11)=0 v(b_q12)=0 v(b_q13)=0 v(b_q14)=0 v(b_q15)=0 v(b_q16)=0 v(b_q17)=0 v(b_q18)=0 v(b_q19)=0 v(b_q20)=0 v(b_q21)=0 v(b_q22)=0 v(b_q23)=0 v(b_q24)=0 v(b_q25)=0 v(b_q26)=0 v(b_q27)=0 v(b_q28)=0 v(b_q29)=0 v(b_q30)=0 v(b_q31)=0

* Hold the counters at zero too, since with clr low at power-up their
* keepers otherwise leave the cold operating point without a solution.
.nodeset v(a_cnt0)=0 v(a_cnt1)=0 v(a_cnt2)=0 v(a_cnt3)=0 v(a_half)=0 v(a_ovf)=0
.nodeset v(xa.xcounter.xs0.qn)={vdd} v(xa.xcounter.xs1.qn)={vdd} v(xa.xcounter.xs2.qn)={vdd} v(xa.xcounter.xs3.qn)={vdd} v(xa.xcounter.xhalf.qn)={vdd} v(xa.xcounter.xovf.qn)={vdd}
.nodeset v(b_cnt0)=0 v(b_cnt1)=0 v(b_cnt2)=0 v(b_cnt3)=0 v(b_half)=0 v(b_ovf)=0
.nodeset v(xb.xcounter.xs0.qn)={vdd} v(xb.xcounter.xs1.qn)={vdd} v(xb.xcounter.xs2.qn)={vdd} v(xb.xcounter.xs3.qn)={vdd} v(xb.xcounter.xhalf.qn)={vdd} v(xb.xcounter.xovf.qn)={vdd}

* Shunt every node with 2 Gohm. With the global 1 Gohm the DC operating
* point fell back to a transient one at typical, with 3 Gohm it did so at
* slow once the bias generators were built from series segments, and with
* 10 Gohm or more it did so at fast. Bias line hints made for slow were
* dropped: the lines sit 0.1 to 0.3 V apart across the corners, and the
* solver converges at all three without them (source stepping).
.options rshunt=2e9

.control
save v(vdd) v(xa.tap0) v(xa.tap1) v(xa.tap2) v(xa.tap3) v(xa.tap4) v(xa.tap5) v(xa.tap6) v(xa.tap7) v(xa.tap8) v(xa.tap9) v(xa.tap10) v(xa.tap11) v(xa.tap12) v(xa.tap13) v(xa.tap14) v(xa.tap15) v(xa.tap16) v(xa.tap17) v(xa.tap18) v(xa.tap19) v(xa.tap20) v(xa.tap21) v(xa.tap22) v(xa.tap23) v(xa.tap24) v(xa.tap25) v(xa.tap26) v(xa.tap27) v(xa.tap28) v(xa.tap29) v(xa.tap30) v(xa.tap31)
+ v(xb.tap0) v(xb.tap1) v(xb.tap2) v(xb.tap3) v(xb.tap4) v(xb.tap5) v(xb.tap6) v(xb.tap7) v(xb.tap8) v(xb.tap9) v(xb.tap10) v(xb.tap11) v(xb.tap12) v(xb.tap13) v(xb.tap14) v(xb.tap15) v(xb.tap16) v(xb.tap17) v(xb.tap18) v(xb.tap19) v(xb.tap20) v(xb.tap21) v(xb.tap22) v(xb.tap23) v(xb.tap24) v(xb.tap25) v(xb.tap26) v(xb.tap27) v(xb.tap28) v(xb.tap29) v(xb.tap30) v(xb.tap31)
tran 10p 38n 0 50p
let mid = v(vdd)[0]/2
let high = 0.8*v(vdd)[0]
let low = 0.2*v(vdd)[0]

* locked at power-up and at the end of the 10 ns input
let locked_b = 0
let locked_a = 0
let k = 0
while k < 32
  meas tran b_start_k{$&k} find v(xb.tap{$&k}) at=1.5n
  meas tran a_input_k{$&k} find v(xa.tap{$&k}) at=23.9n
  let odd = k - 2*floor(k/2)
  let locked_b = locked_b + (odd*(b_start_k{$&k} gt high) + (1-odd)*(b_start_k{$&k} lt low))
  let locked_a = locked_a + (odd*(a_input_k{$&k} gt high) + (1-odd)*(a_input_k{$&k} lt low))
  let k = k + 1
end
if locked_b lt 32
  echo "ERROR: core b did not power up locked ($&locked_b taps of 32)"
end
if locked_a lt 32
  echo "ERROR: the 10 ns input locked $&locked_a taps of 32"
end

* idle windows: taps that cross mid-supply
let toggles = 0
let k = 0
while k < 32
  meas tran a1_max{$&k} max v(xa.tap{$&k}) from=8n to=13.9n
  meas tran a1_min{$&k} min v(xa.tap{$&k}) from=8n to=13.9n
  meas tran a2_max{$&k} max v(xa.tap{$&k}) from=32n to=38n
  meas tran a2_min{$&k} min v(xa.tap{$&k}) from=32n to=38n
  meas tran b_max{$&k} max v(xb.tap{$&k}) from=9n to=38n
  meas tran b_min{$&k} min v(xb.tap{$&k}) from=9n to=38n
  let toggles = toggles + (a1_max{$&k} gt mid)*(a1_min{$&k} lt mid)
  let toggles = toggles + (a2_max{$&k} gt mid)*(a2_min{$&k} lt mid)
  let toggles = toggles + (b_max{$&k} gt mid)*(b_min{$&k} lt mid)
  let k = k + 1
end

* taps away from the idle level after each clear
let wrong = 0
let k = 0
while k < 32
  meas tran a1_end{$&k} find v(xa.tap{$&k}) at=13.9n
  meas tran a2_end{$&k} find v(xa.tap{$&k}) at=38n
  meas tran b_end{$&k} find v(xb.tap{$&k}) at=38n
  let odd = k - 2*floor(k/2)
  let wrong = wrong + odd*(a1_end{$&k} gt low) + (1-odd)*(a1_end{$&k} lt high)
  let wrong = wrong + odd*(a2_end{$&k} gt low) + (1-odd)*(a2_end{$&k} lt high)
  let wrong = wrong + odd*(b_end{$&k} gt low) + (1-odd)*(b_end{$&k} lt high)
  let k = k + 1
end
echo "idle_toggles = $&toggles"
echo "wrong_taps = $&wrong"
.endc

.end
