* Ring bench

.include cells/ring.spice
.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/sampler.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias_source vdd ibias_drive 10u
ribias ibias_drive ibias 1k

* trim code bits, changed between runs
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
vtrim0 trim0_drive 0 {vdd*bit0}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {vdd*bit1}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {vdd*bit2}
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {vdd*bit3}
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 {vdd*bit4}
rtrim4 trim4_drive trim4 1k
vtrim5 trim5_drive 0 {vdd*bit5}
rtrim5 trim5_drive trim5 1k

* clear until 5 ns, then one 1.2 ns input at 6 ns, between its half-supply crossings
vclear clear_drive 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
rclear clear_drive clr 1k
vstart start_drive 0 pwl(0 {vdd} 6n {vdd} 6.04n 0 7.20n 0 7.24n {vdd})
rstart start_drive start_n 1k

xbias ibias ix vbp vbn vbpx vbnx vref vdd 0 bias
xdac vref trim0 trim1 trim2 trim3 trim4 trim5 ix vdd 0 trim_dac
xring start_n clr vbp vbn vbpx vbnx
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd 0 ring
xsampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 lap_clk half_clk vdd 0 sampler

* Replica elements give the trip point that each tap is read at. Each is
* loaded by the input of the other type, as in the ring.
vreplica replica_in 0 0.6
xreplica_even replica_in vdd replica_even vbn vbp vbnx vbpx vdd 0 ring_even
xreplica_odd replica_in vdd replica_odd vbn vbp vbnx vbpx vdd 0 ring_odd
xload_even replica_even vdd load_even vbn vbp vbnx vbpx vdd 0 ring_odd
xload_odd replica_odd vdd load_odd vbn vbp vbnx vbpx vdd 0 ring_even
cload_even load_even 0 15f
cload_odd load_odd 0 15f

* Guide the operating point to the idle ring. A bistable loop otherwise
* leaves the solver a metastable point to wander into at some corners.
.nodeset v(tap0)={vdd} v(tap1)=0 v(tap2)={vdd} v(tap3)=0 v(tap4)={vdd} v(tap5)=0 v(tap6)={vdd} v(tap7)=0 v(tap8)={vdd} v(tap9)=0 v(tap10)={vdd} v(tap11)=0 v(tap12)={vdd} v(tap13)=0 v(tap14)={vdd} v(tap15)=0 v(tap16)={vdd} v(tap17)=0 v(tap18)={vdd} v(tap19)=0 v(tap20)={vdd} v(tap21)=0 v(tap22)={vdd} v(tap23)=0 v(tap24)={vdd} v(tap25)=0 v(tap26)={vdd} v(tap27)=0 v(tap28)={vdd} v(tap29)=0 v(tap30)={vdd} v(tap31)=0
* bias lines near their levels, for gmin and source stepping
.nodeset v(ibias)=0.33 v(vbn)=0.64 v(vbnx)=0.51 v(vref)=0.26 v(vbp)={vdd-0.72} v(vbpx)={vdd-0.56} v(ix)={vdd-0.56}

.control
save v(vdd) v(replica_in) v(replica_even) v(replica_odd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)

* trip points at trim 32
alterparam bit5=1
reset
* Sweep down from above the trip points. Started at 0.3 V the operating
* point of the idle ring failed at typical.
dc vreplica 0.75 0.45 -1m
meas dc trip_even when v(replica_even)=v(replica_in)
meas dc trip_odd when v(replica_odd)=v(replica_in)
set trip_even = "$&trip_even"
set trip_odd = "$&trip_odd"

* Each run stops at 15 ns. The second lap's trailing edge at tap 31 ends
* by 12.9 ns at slow, where the lap at trim 0 is longest.

* trim 32: laps 1 and 2, delay and per-tap widths
tran 10p 15n 0 50p
let vmid = v(vdd)[0]/2
set mid = "$&vmid"
meas tran lead0_32 when v(tap31)=$mid rise=2 from=6n
meas tran trail0_32 when v(tap31)=$mid fall=2 from=6n
meas tran lead1_32 when v(tap31)=$mid rise=3 from=6n
meas tran trail1_32 when v(tap31)=$mid fall=3 from=6n
let shrink_32 = ((trail0_32-lead0_32)-(trail1_32-lead1_32))/32
let td_ps = (lead1_32-lead0_32)/32*1e12
set shrink_32 = "$&shrink_32"
set td_ps = "$&td_ps"

* Odd taps carry high pulses read by even elements, even taps low pulses
* read by odd elements. Widths come from lap 1, clear of the injection.
let k = 1
while k < 31
  meas tran lead_k{$&k} when v(tap{$&k})=$trip_even rise=2 from=6n
  meas tran trail_k{$&k} when v(tap{$&k})=$trip_even fall=2 from=6n
  let k = k + 2
end
let k = 0
while k < 31
  meas tran lead_k{$&k} when v(tap{$&k})=$trip_odd fall=2 from=6n
  meas tran trail_k{$&k} when v(tap{$&k})=$trip_odd rise=2 from=6n
  let k = k + 2
end
let even_sum = 0
let odd_sum = 0
let k = 1
while k < 31
  let width_before = trail_k{$&k} - lead_k{$&k}
  let prior = k - 1
  let width_prior = trail_k{$&prior} - lead_k{$&prior}
  let odd_sum = odd_sum + width_prior - width_before
  let k = k + 2
end
let k = 2
while k < 31
  let width_before = trail_k{$&k} - lead_k{$&k}
  let prior = k - 1
  let width_prior = trail_k{$&prior} - lead_k{$&prior}
  let even_sum = even_sum + width_prior - width_before
  let k = k + 2
end
let shrink_odd_ps = odd_sum/15*1e12
let shrink_even_ps = even_sum/15*1e12
set shrink_odd_ps = "$&shrink_odd_ps"
set shrink_even_ps = "$&shrink_even_ps"

* trim 0
alterparam bit5=0
reset
tran 10p 15n 0 50p
let vmid = v(vdd)[0]/2
set mid = "$&vmid"
meas tran lead0_0 when v(tap31)=$mid rise=2 from=6n
meas tran trail0_0 when v(tap31)=$mid fall=2 from=6n
meas tran lead1_0 when v(tap31)=$mid rise=3 from=6n
meas tran trail1_0 when v(tap31)=$mid fall=3 from=6n
let shrink_0 = ((trail0_0-lead0_0)-(trail1_0-lead1_0))/32
set shrink_0 = "$&shrink_0"

* trim 63
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=1
reset
tran 10p 15n 0 50p
let vmid = v(vdd)[0]/2
set mid = "$&vmid"
meas tran lead0_63 when v(tap31)=$mid rise=2 from=6n
meas tran trail0_63 when v(tap31)=$mid fall=2 from=6n
meas tran lead1_63 when v(tap31)=$mid rise=3 from=6n
meas tran trail1_63 when v(tap31)=$mid fall=3 from=6n
let shrink_63 = ((trail0_63-lead0_63)-(trail1_63-lead1_63))/32
let loop_delay_ns = (lead1_63-lead0_63)*1e9

* figures
let shrink_mid_ps = $shrink_32*1e12
let trim_low_ratio = $shrink_0/$shrink_32
let trim_high_ratio = shrink_63/$shrink_32
echo "loop_delay_ns = $&loop_delay_ns"
echo "trim_low_ratio = $&trim_low_ratio"
echo "trim_high_ratio = $&trim_high_ratio"
echo "td_ps = $td_ps"
echo "shrink_mid_ps = $&shrink_mid_ps"
echo "shrink_even_ps = $shrink_even_ps"
echo "shrink_odd_ps = $shrink_odd_ps"
.endc

.end
