* Sampler and counter testbench

* supplies, the sampler's own for its energy
vdd vdd 0 {vdd}
vsampler vdd_sampler 0 {vdd}

* tap, ladder and clear drives
.include sampler_taps.inc

* blocks, wired as in the core
xsampler
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ lap_clk half_clk vdd_sampler 0 sampler
xcounter lap_clk half_clk clr cnt0 cnt1 cnt2 cnt3 half ovf vdd 0 counter

* counter clock wires, as in the core
cwclk lap_clk 0 5f
cwhalf half_clk 0 5f

* Width ladder, one latch of each type outside the sampler, with its pin
* held low as during a conversion. Each state carries the sampler's reset
* wire estimate and the reset inputs of two latches, and each pin the
* sampler's output wire estimate.
xladder_rise ladder_tap_rise ladder_clr 0 0 ladder_q_rise 0 ladder_out_rise vdd 0 latch_rise
xladder_fall ladder_tap_fall ladder_clr 0 0 ladder_q_fall 0 ladder_out_fall vdd 0 latch_fall
cladder_q_rise ladder_q_rise 0 4f
cladder_q_fall ladder_q_fall 0 4f
cladder_out_rise ladder_out_rise 0 3f
cladder_out_fall ladder_out_fall 0 3f

* engine input on every latch pin, the kit buffer's Liberty pin capacitance
cengine0 q0 0 2.26f
cengine1 q1 0 2.26f
cengine2 q2 0 2.26f
cengine3 q3 0 2.26f
cengine4 q4 0 2.26f
cengine5 q5 0 2.26f
cengine6 q6 0 2.26f
cengine7 q7 0 2.26f
cengine8 q8 0 2.26f
cengine9 q9 0 2.26f
cengine10 q10 0 2.26f
cengine11 q11 0 2.26f
cengine12 q12 0 2.26f
cengine13 q13 0 2.26f
cengine14 q14 0 2.26f
cengine15 q15 0 2.26f
cengine16 q16 0 2.26f
cengine17 q17 0 2.26f
cengine18 q18 0 2.26f
cengine19 q19 0 2.26f
cengine20 q20 0 2.26f
cengine21 q21 0 2.26f
cengine22 q22 0 2.26f
cengine23 q23 0 2.26f
cengine24 q24 0 2.26f
cengine25 q25 0 2.26f
cengine26 q26 0 2.26f
cengine27 q27 0 2.26f
cengine28 q28 0 2.26f
cengine29 q29 0 2.26f
cengine30 q30 0 2.26f
cengine31 q31 0 2.26f

* encoder input, estimate
ccnt0 cnt0 0 5f
ccnt1 cnt1 0 5f
ccnt2 cnt2 0 5f
ccnt3 cnt3 0 5f
chalf half 0 5f
covf ovf 0 5f

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
.save v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(half) v(ovf) v(tap31) v(xsampler.set31) v(vdd) i(vsampler)
.save v(ladder_tap_rise) v(ladder_tap_fall) v(ladder_q_rise) v(ladder_q_fall)

.control
.include sampler_cases.inc
tran 10p $&stop_time 0 50p
let mid = v(vdd)[0] / 2
let errors = 0
let points = length(time)
let later = time[1,points-1]
let before = time[0,points-2]
let step = later - before
echo "sampler: transient done, checking"

* Find the rising crossings of latch 31's state and of tap31. The pin q31
* follows that state only once it holds, so the laps are counted inside.
let high = v(xsampler.set31) gt mid
let q31_rising = (high[1,points-1] - high[0,points-2]) gt 0
let high = v(tap31) gt mid
let tap31_rising = (high[1,points-1] - high[0,points-2]) gt 0

* measure the first latch delay
let window = (later gt case_start[0] - 0.2e-9) * (later lt case_start[0] + 1e-9)
let tap_edge = vecmin(later * tap31_rising * window + (1 - tap31_rising * window))
let q_edge = vecmin(later * q31_rising * window + (1 - q31_rising * window))
if tap_edge gt 0.5 or q_edge gt 0.5
  echo "ERROR: no rising edge of tap31 or set31 at the first pulse"
else
  let set31_delay = (q_edge - tap_edge) * 1e12
  echo "set31_delay_ps = $&set31_delay"
end

* check every pulse
let case = 0
while case < length(case_width)
  let width = case_width[case]
  let window = (later gt case_start[case] - 0.2e-9) * (later lt case_check[case])
  let rises = floor(mean(q31_rising * window) * length(window) + 0.5)
  let index = floor(mean(time le case_check[case]) * points - 0.5)

  * read the latches
  let latched = vector(32) * 0
  let k = 0
  while k < 32
    let latched[k] = v(q$&k)[index] gt mid
    let k = k + 1
  end

  * find the run
  let runs = 0
  let length_run = 0
  let last = -1
  let k = 0
  while k < 32
    let next = k + 1 - 32 * (k eq 31)
    let length_run = length_run + latched[k]
    if latched[k] and not latched[next]
      let runs = runs + 1
      let last = k
    end
    let k = k + 1
  end
  let count = (v(cnt0)[index] gt mid) + 2 * (v(cnt1)[index] gt mid) + 4 * (v(cnt2)[index] gt mid) + 8 * (v(cnt3)[index] gt mid)
  let half_bit = v(half)[index] gt mid
  let overflow = v(ovf)[index] gt mid
  echo "sampler: pulse $&width ps: $&rises rises of set31, count $&count, half $&half_bit, last tap $&last, $&length_run set"

  * compare with the expected result
  if rises ne case_rises[case]
    echo "sampler: fail, set31 rose $&rises times"
    let errors = errors + 1
  end
  if count ne case_rises[case] - 16 * floor(case_rises[case] / 16)
    echo "sampler: fail, count $&count"
    let errors = errors + 1
  end
  if half_bit ne case_half[case] or overflow ne 0
    echo "sampler: fail, half $&half_bit overflow $&overflow"
    let errors = errors + 1
  end
  if runs ne 1 or length_run gt 3 or last ne case_last[case]
    echo "sampler: fail, $&runs runs, $&length_run set, last $&last"
    let errors = errors + 1
  end
  if last lt 0
    echo "sampler: fail, no latch set after the $&width ps pulse"
  else
    echo "count_$&width = $&count"
    echo "last_tap_$&width = $&last"
  end
  let case = case + 1
end

* check every clear
let clear = 0
while clear < length(clear_check)
  let index = floor(mean(time le clear_check[clear]) * points - 0.5)
  let stuck = (v(cnt0)[index] gt mid) + (v(cnt1)[index] gt mid) + (v(cnt2)[index] gt mid) + (v(cnt3)[index] gt mid) + (v(half)[index] gt mid) + (v(ovf)[index] gt mid)
  let k = 0
  while k < 32
    let stuck = stuck + (v(q$&k)[index] gt mid)
    let k = k + 1
  end
  echo "sampler: clear $&clear, $&stuck outputs high"
  if stuck ne 0
    let errors = errors + 1
  end
  let clear = clear + 1
end

echo "r1_errors = $&errors"

* Time above a threshold between points, from linear interpolation. A sum
* over a window gives a pulse's width at that threshold.
let kind = 0
while kind < 2
  if kind eq 0
    let level = v(ladder_tap_rise)
  else
    let level = v(vdd) - v(ladder_tap_fall)
  end
  let dwell_mid = step * 0
  let dwell_low = step * 0
  let dwell_high = step * 0
  let share = 0
  while share < 3
    let threshold = mid * (share eq 0) + 0.1 * v(vdd)[0] * (share eq 1) + 0.9 * v(vdd)[0] * (share eq 2)
    let first = level[0,points-2]
    let second = level[1,points-1]
    let both = (first gt threshold) * (second gt threshold)
    let cross = (first gt threshold) + (second gt threshold) - 2 * both
    let top = first * (first ge second) + second * (second gt first)
    let dwell = step * (both + cross * (top - threshold) / (abs(second - first) + 1 - cross))
    let dwell_mid = dwell_mid + dwell * (share eq 0)
    let dwell_low = dwell_low + dwell * (share eq 1)
    let dwell_high = dwell_high + dwell * (share eq 2)
    let share = share + 1
  end

  * find the narrowest width of the unbroken run of catches
  let trials = length(ladder_start)
  let trial = trials - 1
  let narrowest = 0
  let running = 1
  while trial ge 0
    let window = (before gt ladder_start[trial] - 0.2e-9) * (later lt ladder_start[trial] + 0.8e-9)
    let width = mean(dwell_mid * window) * length(window) * 1e12
    let index = floor(mean(time le ladder_check[trial]) * points - 0.5)
    if kind eq 0
      let caught = v(ladder_q_rise)[index] gt mid
    else
      let caught = v(ladder_q_fall)[index] gt mid
    end
    if caught and running
      let narrowest = width
    else
      let running = 0
    end
    echo "sampler: ladder kind $&kind, $&width ps, caught $&caught"
    if trial eq trials - 1
      let edge = (mean(dwell_low * window) - mean(dwell_high * window)) * length(window) * 1e12 / 2
    end
    let trial = trial - 1
  end
  if narrowest eq 0
    echo "ERROR: the widest ladder pulse was missed"
  else
    if kind eq 0
      echo "min_width_rise_ps = $&narrowest"
      echo "ladder_edge_ps = $&edge"
    else
      echo "min_width_fall_ps = $&narrowest"
    end
  end
  let kind = kind + 1
end

* Energy of the sampler for the 1.2 ns input, from its leading edge to the
* end of the clear that follows
let power = -i(vsampler) * v(vdd)
let power_step = (power[0,points-2] + power[1,points-1]) / 2
let window = (before ge case_start[2]) * (later le clear_check[4])
let energy = mean(power_step * step * window) * length(window) * 1e12
echo "energy_1200_pj = $&energy"
.endc
.end
