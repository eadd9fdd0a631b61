* Drawn ring lap at trim code 63

.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/sampler.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias_source vdd ibias_drive 10u
ribias ibias_drive ibias 1k

* trim code 63, where the laps are shortest
vtrim trim_drive 0 {vdd}
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k
rtrim4 trim_drive trim4 1k
rtrim5 trim_drive trim5 1k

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

* Guide the operating point to the idle ring, since a bistable loop
* otherwise leaves the solver a metastable point at some corners.
.nodeset v(tap0)={vdd} v(tap1)=0 v(tap2)={vdd} v(tap3)=0 v(tap4)={vdd} v(tap5)=0 v(tap6)={vdd} v(tap7)=0 v(tap8)={vdd} v(tap9)=0 v(tap10)={vdd} v(tap11)=0 v(tap12)={vdd} v(tap13)=0 v(tap14)={vdd} v(tap15)=0 v(tap16)={vdd} v(tap17)=0 v(tap18)={vdd} v(tap19)=0 v(tap20)={vdd} v(tap21)=0 v(tap22)={vdd} v(tap23)=0 v(tap24)={vdd} v(tap25)=0 v(tap26)={vdd} v(tap27)=0 v(tap28)={vdd} v(tap29)=0 v(tap30)={vdd} v(tap31)=0
* bias lines near their levels, for gmin and source stepping
.nodeset v(ibias)=0.33 v(vbn)=0.64 v(vbnx)=0.51 v(vref)=0.26 v(vbp)={vdd-0.72} v(vbpx)={vdd-0.56} v(ix)={vdd-0.56}

.control
save v(vdd) v(tap31)
tran 10p 14n 0 50p
let vmid = v(vdd)[0]/2
set mid = "$&vmid"

* laps 1 and 2 of the pulse at tap 31
meas tran lead0 when v(tap31)=$mid rise=2 from=6n
meas tran lead1 when v(tap31)=$mid rise=3 from=6n
let loop_delay_ns = (lead1-lead0)*1e9
echo "loop_delay_ns = $&loop_delay_ns"
.endc

.end
