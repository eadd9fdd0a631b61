DIGIT bias and trim DAC testbench

* supplies, the bias block alone on vdd
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vdn dfixn 0 0.4
vdp dfixp 0 {vdd-0.4}
ibias vdd ibias 10u

* trim bits: code 32, then 0, 63 and 0 again
.param tr=50p
vt0 t0s 0 pwl(0 0 2u 0 {2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
vt1 t1s 0 pwl(0 0 2u 0 {2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
vt2 t2s 0 pwl(0 0 2u 0 {2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
vt3 t3s 0 pwl(0 0 2u 0 {2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
vt4 t4s 0 pwl(0 0 2u 0 {2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
vt5 t5s 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0 2u 0 {2u+tr} {vdd} 3.5u {vdd} {3.5u+tr} 0)
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k

* blocks under test
xbias ibias ix vbp vbn vbpx vbnx vref vdd 0 bias
xdac vref trim0 trim1 trim2 trim3 trim4 trim5 ix vdd 0 trim_dac

* ring gate load, drains held mid-swing
xln dfixn vbn 0 0 sg13_lv_nmos w=6u l=0.2u m=32
xlp dfixp vbp vload vload sg13_lv_pmos w=16u l=0.2u m=32
xlpx dfixp vbpx vload vload sg13_lv_pmos w=4u l=0.2u m=16
xlnx dfixn vbnx 0 0 sg13_lv_nmos w=2u l=0.2u m=16

* replicas of the ring devices, drains at 0.4 V from their rail
vmn dfixn rn 0
vmp rp dfixp 0
vmpx rpx dfixp 0
vmnx dfixn rnx 0
xrn rn vbn 0 0 sg13_lv_nmos w=6u l=0.2u
xrp rp vbp vload vload sg13_lv_pmos w=16u l=0.2u
xrpx rpx vbpx vload vload sg13_lv_pmos w=4u l=0.2u
xrnx rnx vbnx 0 0 sg13_lv_nmos w=2u l=0.2u

.control
save i(vdd) i(vmn) i(vmp) i(vmpx) i(vmnx)
tran 1n 5u

* take the settled currents in uA
let in = i(vmn)*1e6
let ip = i(vmp)*1e6
let ipx = i(vmpx)*1e6
let inx = i(vmnx)*1e6
let idd = -i(vdd)*1e6
meas tran i0n_ua avg in from=0.4u to=0.5u
meas tran i0p_ua avg ip from=0.4u to=0.5u
meas tran ix_code32_ua avg ipx from=0.4u to=0.5u
meas tran ixn_code32_ua avg inx from=0.4u to=0.5u
meas tran ix_code0_ua avg ipx from=1.9u to=2u
meas tran ixn_code0_ua avg inx from=1.9u to=2u
meas tran ix_code63_ua avg ipx from=3.4u to=3.5u
meas tran ixn_code63_ua avg inx from=3.4u to=3.5u
meas tran ix_end_ua avg ipx from=4.9u to=5u
meas tran ixn_end_ua avg inx from=4.9u to=5u
meas tran static_ua avg idd from=3.4u to=3.5u

* settling to 1% after the steps up at 2 us and down at 3.5 us
let up = (time gt 2u) * (time lt 3.5u)
let down = (time gt 3.5u)
let eup = up * abs(ipx/ix_code63_ua - 1)
let eupn = up * abs(inx/ixn_code63_ua - 1)
let edown = down * abs(ipx/ix_end_ua - 1)
let edownn = down * abs(inx/ixn_end_ua - 1)
let t_up_p = -1
let t_up_n = -1
let t_down_p = -1
let t_down_n = -1
meas tran t_up_p when eup=0.01 fall=last
meas tran t_up_n when eupn=0.01 fall=last
meas tran t_down_p when edown=0.01 fall=last
meas tran t_down_n when edownn=0.01 fall=last

* report
if (t_up_p < 0) | (t_up_n < 0) | (t_down_p < 0) | (t_down_n < 0)
  echo "ERROR: a trim step did not settle or never moved the excess current"
else
  let settle_ns = (max(vecmax(t_up_p), vecmax(t_up_n)) - 2u)*1e9
  let settle_down = (max(vecmax(t_down_p), vecmax(t_down_n)) - 3.5u)*1e9
  if settle_down > settle_ns
    let settle_ns = settle_down
  end
  echo "settle_ns = $&settle_ns"
end
let i0_ratio = i0n_ua/i0p_ua
let ix_ratio = ixn_code32_ua/ix_code32_ua
echo "i0n_ua = $&i0n_ua"
echo "i0p_ua = $&i0p_ua"
echo "i0_ratio = $&i0_ratio"
echo "ix_code0_ua = $&ix_code0_ua"
echo "ix_code32_ua = $&ix_code32_ua"
echo "ix_code63_ua = $&ix_code63_ua"
echo "ixn_code0_ua = $&ixn_code0_ua"
echo "ixn_code32_ua = $&ixn_code32_ua"
echo "ixn_code63_ua = $&ixn_code63_ua"
echo "ix_ratio = $&ix_ratio"
echo "static_ua = $&static_ua"
.endc
.end
