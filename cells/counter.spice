* Lap counter

.include counter_stage.spice
.include counter_flag.spice

.subckt counter clk clk_half clr cnt0 cnt1 cnt2 cnt3 half ovf vdd vss

* ripple count, each stage clocked as the one below falls
xs0 clk clr cnt0 cntb0 vdd vss counter_stage
xs1 cntb0 clr cnt1 cntb1 vdd vss counter_stage
xs2 cntb1 clr cnt2 cntb2 vdd vss counter_stage
xs3 cntb2 clr cnt3 cntb3 vdd vss counter_stage

* Set overflow as the count wraps. cntb3 also rises while clr is asserted,
* which the latch ignores because its reset holds the precharged node.
xovf cntb3 clr ovf vdd vss counter_flag

* half-lap toggle
xhalf clk_half clr half halfb vdd vss counter_stage
.ends counter
