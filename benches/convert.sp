* Convert bench

.include cells/digit_core.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias_source vdd ibias_drive 10u
ribias ibias_drive ibias 1k

* trim code 32
vtrim5 trim5_drive 0 {vdd}
rtrim5 trim5_drive trim5 1k
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k

* 400 ps at 6 ns, 800 ps at 41 ns, between the half-supply crossings of 40 ps edges
vstart start_drive 0 pwl(0 {vdd} 6n {vdd} 6.04n 0 6.40n 0 6.44n {vdd}
+ 41n {vdd} 41.04n 0 41.80n 0 41.84n {vdd})
rstart start_drive start_n 1k

* clear from power-up and between the conversions
vclear clear_drive 0 pwl(0 {vdd} 5n {vdd} 5.04n 0 30n 0 30.04n {vdd} 40n {vdd} 40.04n 0)
rclear clear_drive clr 1k

xcore ibias start_n clr trim0 trim1 trim2 trim3 trim4 trim5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ cnt0 cnt1 cnt2 cnt3 half ovf vdd 0 digit_core

* Counter outputs feed the encoder's input pins, estimate
cload_cnt0 cnt0 0 2f
cload_cnt1 cnt1 0 2f
cload_cnt2 cnt2 0 2f
cload_cnt3 cnt3 0 2f
cload_half half 0 2f
cload_ovf ovf 0 2f

* Guide the operating point. A bistable loop otherwise leaves the solver a
* metastable point to wander into at some corners.
.nodeset v(xcore.tap0)={vdd} v(xcore.tap1)=0 v(xcore.tap2)={vdd} v(xcore.tap3)=0 v(xcore.tap4)={vdd} v(xcore.tap5)=0 v(xcore.tap6)={vdd} v(xcore.tap7)=0 v(xcore.tap8)={vdd} v(xcore.tap9)=0 v(xcore.tap10)={vdd} v(xcore.tap11)=0 v(xcore.tap12)={vdd} v(xcore.tap13)=0 v(xcore.tap14)={vdd} v(xcore.tap15)=0 v(xcore.tap16)={vdd} v(xcore.tap17)=0 v(xcore.tap18)={vdd} v(xcore.tap19)=0 v(xcore.tap20)={vdd} v(xcore.tap21)=0 v(xcore.tap22)={vdd} v(xcore.tap23)=0 v(xcore.tap24)={vdd} v(xcore.tap25)=0 v(xcore.tap26)={vdd} v(xcore.tap27)=0 v(xcore.tap28)={vdd} v(xcore.tap29)=0 v(xcore.tap30)={vdd} v(xcore.tap31)=0
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0 v(q31)=0
.nodeset v(cnt0)=0 v(cnt1)=0 v(cnt2)=0 v(cnt3)=0 v(half)=0 v(ovf)=0
.nodeset v(xcore.xcounter.xs0.qn)={vdd} v(xcore.xcounter.xs1.qn)={vdd} v(xcore.xcounter.xs2.qn)={vdd}
+ v(xcore.xcounter.xs3.qn)={vdd} v(xcore.xcounter.xhalf.qn)={vdd} v(xcore.xcounter.xovf.qn)={vdd}

* Start the bias lines near their levels, between the corners' extremes. From
* zero every node, gmin and source stepping failed at ff, 1.08 V, 105 C,
* although the transient fallback reached the same solution within 0.1 mV.
.nodeset v(ibias)=0.33 v(xcore.vbn)=0.64 v(xcore.vbnx)=0.51 v(xcore.vref)=0.26
.nodeset v(xcore.vbp)={vdd-0.72} v(xcore.vbpx)={vdd-0.56} v(xcore.ix)={vdd-0.56}

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(half) v(ovf) v(start_n)
tran 10p 75n 0 50p
wrdata pin.txt v(start_n)

* read each conversion twice, 3 ns apart, to show it has settled
let k = 0
while k < 32
  meas tran q{$&k}_early_a find v(q{$&k}) at=27n
  meas tran q{$&k}_a find v(q{$&k}) at=29.8n
  meas tran q{$&k}_early_b find v(q{$&k}) at=72n
  meas tran q{$&k}_b find v(q{$&k}) at=74.8n
  let k = k + 1
end
meas tran cnt0_early_a find v(cnt0) at=27n
meas tran cnt0_a find v(cnt0) at=29.8n
meas tran cnt0_early_b find v(cnt0) at=72n
meas tran cnt0_b find v(cnt0) at=74.8n
meas tran cnt1_early_a find v(cnt1) at=27n
meas tran cnt1_a find v(cnt1) at=29.8n
meas tran cnt1_early_b find v(cnt1) at=72n
meas tran cnt1_b find v(cnt1) at=74.8n
meas tran cnt2_early_a find v(cnt2) at=27n
meas tran cnt2_a find v(cnt2) at=29.8n
meas tran cnt2_early_b find v(cnt2) at=72n
meas tran cnt2_b find v(cnt2) at=74.8n
meas tran cnt3_early_a find v(cnt3) at=27n
meas tran cnt3_a find v(cnt3) at=29.8n
meas tran cnt3_early_b find v(cnt3) at=72n
meas tran cnt3_b find v(cnt3) at=74.8n
meas tran half_early_a find v(half) at=27n
meas tran half_a find v(half) at=29.8n
meas tran half_early_b find v(half) at=72n
meas tran half_b find v(half) at=74.8n
meas tran ovf_early_a find v(ovf) at=27n
meas tran ovf_a find v(ovf) at=29.8n
meas tran ovf_early_b find v(ovf) at=72n
meas tran ovf_b find v(ovf) at=74.8n
.endc

.end
