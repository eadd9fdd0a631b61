Element and bias line jitter

.include cells/bias.spice
.include cells/trim_dac.spice
.include cells/ring_even.spice
.include cells/ring_odd.spice
.include cells/latch_rise.spice
.include cells/latch_fall.spice

* supply and bench current
* The bench current source is noiseless, so its own noise is not counted.
vdd vdd 0 {vdd}
ibias_source vdd ibias_drive 10u
ribias ibias_drive ibias 1k

* trim code 32
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 1k
vtrim5 trim5_drive 0 {vdd}
rtrim5 trim5_drive trim5 1k

* bias lines
xbias ibias ix vbp vbn vbpx vbnx vref vdd 0 bias
xdac vref trim0 trim1 trim2 trim3 trim4 trim5 ix vdd 0 trim_dac

* Gate load of the five ring elements of each parity that are missing
* here, so that the lines carry one ring. The chain and the replicas below
* are eleven of each. Drains are held mid-swing.
vfixed_n fixed_n 0 0.4
vfixed_p fixed_p 0 {vdd-0.4}
xload_n fixed_n vbn 0 0 sg13_lv_nmos w=6u l=0.2u m=10
xload_p fixed_p vbp vdd vdd sg13_lv_pmos w=16u l=0.2u m=10
xload_px fixed_p vbpx vdd vdd sg13_lv_pmos w=4u l=0.2u m=5
xload_nx fixed_n vbnx 0 0 sg13_lv_nmos w=2u l=0.2u m=5

* Zero sources between the bias lines and the chain. Each is stepped in
* turn to give the shrink's sensitivity to that line.
vshift_vbn chain_vbn vbn 0
vshift_vbp chain_vbp vbp 0
vshift_vbnx chain_vbnx vbnx 0
vshift_vbpx chain_vbpx vbpx 0

* 1 ns input pulse
vpulse pulse_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.24n 0 1.2n 0 1.24n {vdd})
rpulse pulse_drive chain0 1k

* ten-element chain
xchain0 chain0 vdd chain1 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_odd
xchain1 chain1 vdd chain2 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_even
xchain2 chain2 vdd chain3 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_odd
xchain3 chain3 vdd chain4 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_even
xchain4 chain4 vdd chain5 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_odd
xchain5 chain5 vdd chain6 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_even
xchain6 chain6 vdd chain7 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_odd
xchain7 chain7 vdd chain8 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_even
xchain8 chain8 vdd chain9 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_odd
xchain9 chain9 vdd chain10 chain_vbn chain_vbp chain_vbnx chain_vbpx vdd 0 ring_even

* sampler latches, out of reset
xlatch1 chain1 0 0 0 latch1 0 latch1_out vdd 0 latch_rise
xlatch2 chain2 0 0 0 latch2 0 latch2_out vdd 0 latch_fall
xlatch3 chain3 0 0 0 latch3 0 latch3_out vdd 0 latch_rise
xlatch4 chain4 0 0 0 latch4 0 latch4_out vdd 0 latch_fall
xlatch5 chain5 0 0 0 latch5 0 latch5_out vdd 0 latch_rise
xlatch6 chain6 0 0 0 latch6 0 latch6_out vdd 0 latch_fall
xlatch7 chain7 0 0 0 latch7 0 latch7_out vdd 0 latch_rise
xlatch8 chain8 0 0 0 latch8 0 latch8_out vdd 0 latch_fall
xlatch9 chain9 0 0 0 latch9 0 latch9_out vdd 0 latch_rise
xlatch10 chain10 0 0 0 latch10 0 latch10_out vdd 0 latch_fall

* tap wires, estimate
cwire1 chain1 0 3f
cwire2 chain2 0 3f
cwire3 chain3 0 3f
cwire4 chain4 0 3f
cwire5 chain5 0 3f
cwire6 chain6 0 3f
cwire7 chain7 0 3f
cwire8 chain8 0 3f
cwire9 chain9 0 3f
cwire10 chain10 0 3f

* trip point replicas
vtrip trip 0 0.6
xtrip_even trip vdd trip_even_out vbn vbp vbnx vbpx vdd 0 ring_even
xtrip_odd trip vdd trip_odd_out vbn vbp vbnx vbpx vdd 0 ring_odd
xtrip_next_even trip_even_out vdd trip_next_even vbn vbp vbnx vbpx vdd 0 ring_odd
xtrip_next_odd trip_odd_out vdd trip_next_odd vbn vbp vbnx vbpx vdd 0 ring_even
xtrip_latch_even trip_even_out 0 0 0 trip_latch_even 0 trip_latch_even_out vdd 0 latch_fall
xtrip_latch_odd trip_odd_out 0 0 0 trip_latch_odd 0 trip_latch_odd_out vdd 0 latch_rise
cwire_trip_even trip_even_out 0 3f
cwire_trip_odd trip_odd_out 0 3f

* Elements caught mid-edge: the input at a rail and the tap held at the
* next element's trip point, as when the tap crosses it. The holding
* source carries the edge current of the conducting half, and its noise.
* The input sources are ideal, so the element before is counted as an
* element of its own. The AC value is only the input that .noise asks for.
vinput_low input_low 0 0 ac 1
vinput_high input_high 0 {vdd}
xedge_even_rise input_low vdd tap_even_rise vbn vbp vbnx vbpx vdd 0 ring_even
xedge_even_fall input_high vdd tap_even_fall vbn vbp vbnx vbpx vdd 0 ring_even
xedge_odd_rise input_low vdd tap_odd_rise vbn vbp vbnx vbpx vdd 0 ring_odd
xedge_odd_fall input_high vdd tap_odd_fall vbn vbp vbnx vbpx vdd 0 ring_odd

* next element, latch and wire
xedge_next_even_rise tap_even_rise vdd next_even_rise vbn vbp vbnx vbpx vdd 0 ring_odd
xedge_next_even_fall tap_even_fall vdd next_even_fall vbn vbp vbnx vbpx vdd 0 ring_odd
xedge_next_odd_rise tap_odd_rise vdd next_odd_rise vbn vbp vbnx vbpx vdd 0 ring_even
xedge_next_odd_fall tap_odd_fall vdd next_odd_fall vbn vbp vbnx vbpx vdd 0 ring_even
xedge_latch_even_rise tap_even_rise 0 0 0 latch_even_rise 0 latch_even_rise_out vdd 0 latch_fall
xedge_latch_even_fall tap_even_fall 0 0 0 latch_even_fall 0 latch_even_fall_out vdd 0 latch_fall
xedge_latch_odd_rise tap_odd_rise 0 0 0 latch_odd_rise 0 latch_odd_rise_out vdd 0 latch_rise
xedge_latch_odd_fall tap_odd_fall 0 0 0 latch_odd_fall 0 latch_odd_fall_out vdd 0 latch_rise
cwire_even_rise tap_even_rise 0 3f
cwire_even_fall tap_even_fall 0 3f
cwire_odd_rise tap_odd_rise 0 3f
cwire_odd_fall tap_odd_fall 0 3f

* tap holding sources
vhold_even_rise tap_even_rise 0 0.6
vhold_even_fall tap_even_fall 0 0.6
vhold_odd_rise tap_odd_rise 0 0.6
vhold_odd_fall tap_odd_fall 0 0.6

* holding currents as voltages
hsense_even_rise sense_even_rise 0 vhold_even_rise 1
hsense_even_fall sense_even_fall 0 vhold_even_fall 1
hsense_odd_rise sense_odd_rise 0 vhold_odd_rise 1
hsense_odd_fall sense_odd_fall 0 vhold_odd_fall 1

* Sum of the four lines, each weighted by the shrink's relative
* sensitivity to it once that is measured, so that .noise keeps their
* correlation.
emix_vbn mix mix1 vbn 0 1
emix_vbp mix1 mix2 vbp 0 1
emix_vbnx mix2 mix3 vbnx 0 1
emix_vbpx mix3 0 vbpx 0 1

.control
* KLU returns no noise data, so every analysis here runs on Sparse.
option sparse

* suppress initial solution printout
option noinit

* find the trip points
save v(trip) v(trip_even_out) v(trip_odd_out)
dc vtrip 0.75 0.45 -1m
meas dc trip_even when v(trip_even_out)=v(trip)
meas dc trip_odd when v(trip_odd_out)=v(trip)
set trip_even = "$&trip_even"
set trip_odd = "$&trip_odd"

* time the chain's pulse
* Odd taps are read by even elements, even taps by odd elements. The
* widths at taps 1 and 7 are read at the same level, so the shrink of the
* six elements between them does not depend on that level.
save v(chain1) v(chain3) v(chain4) v(chain5) v(chain7)
tran 1p 2.4n 0 5p
meas tran lead_first when v(chain1)=$trip_even rise=1
meas tran trail_first when v(chain1)=$trip_even fall=1
meas tran lead_last when v(chain7)=$trip_even rise=1
meas tran trail_last when v(chain7)=$trip_even fall=1
let shrink = ((trail_first-lead_first)-(trail_last-lead_last))/6
let element_delay = (lead_last-lead_first+trail_last-trail_first)/12
set shrink = "$&shrink"
set element_delay = "$&element_delay"

* time elements 3 (even) and 4 (odd)
meas tran even_in_rise when v(chain3)=$trip_even rise=1
meas tran even_in_fall when v(chain3)=$trip_even fall=1
meas tran even_out_fall when v(chain4)=$trip_odd fall=1
meas tran even_out_rise when v(chain4)=$trip_odd rise=1
meas tran odd_out_rise when v(chain5)=$trip_even rise=1
meas tran odd_out_fall when v(chain5)=$trip_even fall=1
let delay_even_fall = even_out_fall-even_in_rise
let delay_even_rise = even_out_rise-even_in_fall
let delay_odd_rise = odd_out_rise-even_out_fall
let delay_odd_fall = odd_out_fall-even_out_rise
set delay_even_fall = "$&delay_even_fall"
set delay_even_rise = "$&delay_even_rise"
set delay_odd_rise = "$&delay_odd_rise"
set delay_odd_fall = "$&delay_odd_fall"

* read slews at the next trip
let slope_even = deriv(v(chain4))
let slope_odd = deriv(v(chain5))
meas tran slope_even_fall find slope_even when v(chain4)=$trip_odd fall=1
meas tran slope_even_rise find slope_even when v(chain4)=$trip_odd rise=1
meas tran slope_odd_rise find slope_odd when v(chain5)=$trip_even rise=1
meas tran slope_odd_fall find slope_odd when v(chain5)=$trip_even fall=1
let slew_even_fall = abs(slope_even_fall)
let slew_even_rise = abs(slope_even_rise)
let slew_odd_rise = abs(slope_odd_rise)
let slew_odd_fall = abs(slope_odd_fall)
set slew_even_fall = "$&slew_even_fall"
set slew_even_rise = "$&slew_even_rise"
set slew_odd_rise = "$&slew_odd_rise"
set slew_odd_fall = "$&slew_odd_fall"

* step each line by 4 mV at the chain
foreach line vbn vbp vbnx vbpx
  alter vshift_$line dc = 4m
  tran 1p 2.4n 0 5p
  meas tran lead_first when v(chain1)=$trip_even rise=1
  meas tran trail_first when v(chain1)=$trip_even fall=1
  meas tran lead_last when v(chain7)=$trip_even rise=1
  meas tran trail_last when v(chain7)=$trip_even fall=1
  let stepped = ((trail_first-lead_first)-(trail_last-lead_last))/6
  let sensitivity = (stepped/$shrink - 1)/4m
  set sensitivity_$line = "$&sensitivity"
  alter vshift_$line dc = 0
end

* count elements and conversion time
* The input width over the shrink is an upper bound on the elements that a
* 1 ns input passes, since the injection and the dying pulse take some of
* its width.
let elements = 1n/$shrink
let conversion = elements*$element_delay
set elements = "$&elements"
set conversion = "$&conversion"

* weight the lines by sensitivity
alter emix_vbn gain = $sensitivity_vbn
alter emix_vbp gain = $sensitivity_vbp
alter emix_vbnx gain = $sensitivity_vbnx
alter emix_vbpx gain = $sensitivity_vbpx

* Bias line noise is averaged over one conversion, a window with a noise
* bandwidth of 1/(2 T), taken as one pole. Noise below 1 MHz, slower than
* about 16 conversions at the engine's 60 ns pace, is counted as drift of
* the calibration rather than as jitter.

* integrate each line, then the sum
* .noise stores no data under a node list, so it runs with save all.
save all
foreach line vbn vbp vbnx vbpx mix
  noise v($line) vinput_low dec 20 1e6 1e12
  setplot previous
  let window = 1/(1 + (pi*frequency*$conversion)^2)
  let power = integ(onoise_spectrum^2*window)
  let last = length(power) - 1
  let floor = vecmin(onoise_spectrum)
  set floor_$line = "$&floor"
  let final = power[last]
  let sigma = sqrt(final)
  set noise_$line = "$&sigma"
end

* hold the taps at the next trip
alter vhold_even_rise dc = $trip_odd
alter vhold_even_fall dc = $trip_odd
alter vhold_odd_rise dc = $trip_even
alter vhold_odd_fall dc = $trip_even

* read the edge currents
save i(vhold_even_rise) i(vhold_even_fall) i(vhold_odd_rise) i(vhold_odd_fall)
op
let current_even_rise = abs(i(vhold_even_rise))
let current_even_fall = abs(i(vhold_even_fall))
let current_odd_rise = abs(i(vhold_odd_rise))
let current_odd_fall = abs(i(vhold_odd_fall))
set current_even_rise = "$&current_even_rise"
set current_even_fall = "$&current_even_fall"
set current_odd_rise = "$&current_odd_rise"
set current_odd_fall = "$&current_odd_fall"

* An edge collects noise charge on its tap from the input's crossing to
* its own, a window of the edge delay tau whose noise bandwidth is
* 1/(2 tau), again taken as one pole.

* integrate edge noise charge
set delays = ( $delay_even_rise $delay_even_fall $delay_odd_rise $delay_odd_fall )
set position = 1
save all
foreach edge even_rise even_fall odd_rise odd_fall
  noise v(sense_$edge) vinput_low dec 20 1e6 1e12
  setplot previous
  let current_power = onoise_spectrum^2
  let last = length(current_power) - 1
  let floor = vecmin(current_power)
  set floor_$edge = "$&floor"
  let tau = $delays[$position]
  let charge = integ(current_power*tau^2/(1 + (pi*frequency*tau)^2))
  let final = charge[last]
  set charge_$edge = "$&final"

  * white level at 1 GHz, point 60 of the sweep
  let density = onoise_spectrum[60]
  set density_$edge = "$&density"
  let following = $position + 1
  set position = "$&following"
end

* convert charge to edge jitter
* The tap capacitance that the edge charges is the edge current over the
* slew, so sigma_edge is the noise charge over the edge current.
let capacitance_even_rise = $current_even_rise/$slew_even_rise
let capacitance_even_fall = $current_even_fall/$slew_even_fall
let capacitance_odd_rise = $current_odd_rise/$slew_odd_rise
let capacitance_odd_fall = $current_odd_fall/$slew_odd_fall
let sigma_v_even_rise = sqrt($charge_even_rise)/capacitance_even_rise
let sigma_v_even_fall = sqrt($charge_even_fall)/capacitance_even_fall
let sigma_v_odd_rise = sqrt($charge_odd_rise)/capacitance_odd_rise
let sigma_v_odd_fall = sqrt($charge_odd_fall)/capacitance_odd_fall
let edge_even_rise = sigma_v_even_rise/$slew_even_rise
let edge_even_fall = sigma_v_even_fall/$slew_even_fall
let edge_odd_rise = sigma_v_odd_rise/$slew_odd_rise
let edge_odd_fall = sigma_v_odd_fall/$slew_odd_fall
let sigma_edge = sqrt((edge_even_rise^2 + edge_even_fall^2 + edge_odd_rise^2 + edge_odd_fall^2)/4)

* combine elements and lines
* Every element adds two independent edges to the width, so the width
* error over N elements is sqrt(2 N) sigma_edge. The line noise moves
* every element's shrink at once, so the code moves by N times the
* relative shrink error.
let jitter_element_lsb = sqrt(2*$elements)*sigma_edge/$shrink
let jitter_bias_lsb = $elements*$noise_mix
let jitter_lsb = sqrt(jitter_element_lsb^2 + jitter_bias_lsb^2)

* refuse failed or negative results
* A nan fails the test as well.
if ($floor_even_rise gt 0) & ($floor_even_fall gt 0) & ($floor_odd_rise gt 0) & ($floor_odd_fall gt 0) & ($floor_vbn gt 0) & ($floor_vbp gt 0) & ($floor_vbnx gt 0) & ($floor_vbpx gt 0) & ($floor_mix gt 0) & (jitter_lsb gt 0)
  echo "note: estimates from .noise; ngspice has no periodic noise analysis"

  * chain
  let value = $shrink*1e12
  echo "shrink_ps = $&value"
  let value = $element_delay*1e12
  echo "element_delay_ps = $&value"
  echo "elements_passed = $elements"
  let value = $conversion*1e9
  echo "conversion_ns = $&value"

  * element edges
  let value = $density_even_rise*1e12
  echo "noise_current_even_rise_pa_rthz = $&value"
  let value = $density_even_fall*1e12
  echo "noise_current_even_fall_pa_rthz = $&value"
  let value = $density_odd_rise*1e12
  echo "noise_current_odd_rise_pa_rthz = $&value"
  let value = $density_odd_fall*1e12
  echo "noise_current_odd_fall_pa_rthz = $&value"
  let value = $current_even_rise*1e6
  echo "edge_current_even_rise_ua = $&value"
  let value = $current_even_fall*1e6
  echo "edge_current_even_fall_ua = $&value"
  let value = $current_odd_rise*1e6
  echo "edge_current_odd_rise_ua = $&value"
  let value = $current_odd_fall*1e6
  echo "edge_current_odd_fall_ua = $&value"
  let value = capacitance_even_rise*1e15
  echo "tap_capacitance_even_rise_ff = $&value"
  let value = capacitance_even_fall*1e15
  echo "tap_capacitance_even_fall_ff = $&value"
  let value = capacitance_odd_rise*1e15
  echo "tap_capacitance_odd_rise_ff = $&value"
  let value = capacitance_odd_fall*1e15
  echo "tap_capacitance_odd_fall_ff = $&value"
  let value = $delay_even_rise*1e12
  echo "window_even_rise_ps = $&value"
  let value = $delay_even_fall*1e12
  echo "window_even_fall_ps = $&value"
  let value = $delay_odd_rise*1e12
  echo "window_odd_rise_ps = $&value"
  let value = $delay_odd_fall*1e12
  echo "window_odd_fall_ps = $&value"
  let value = sigma_v_even_rise*1e6
  echo "sigma_v_even_rise_uv = $&value"
  let value = sigma_v_even_fall*1e6
  echo "sigma_v_even_fall_uv = $&value"
  let value = sigma_v_odd_rise*1e6
  echo "sigma_v_odd_rise_uv = $&value"
  let value = sigma_v_odd_fall*1e6
  echo "sigma_v_odd_fall_uv = $&value"
  let value = $slew_even_rise*1e-9
  echo "slew_even_rise_v_per_ns = $&value"
  let value = $slew_even_fall*1e-9
  echo "slew_even_fall_v_per_ns = $&value"
  let value = $slew_odd_rise*1e-9
  echo "slew_odd_rise_v_per_ns = $&value"
  let value = $slew_odd_fall*1e-9
  echo "slew_odd_fall_v_per_ns = $&value"
  let value = edge_even_rise*1e15
  echo "sigma_edge_even_rise_fs = $&value"
  let value = edge_even_fall*1e15
  echo "sigma_edge_even_fall_fs = $&value"
  let value = edge_odd_rise*1e15
  echo "sigma_edge_odd_rise_fs = $&value"
  let value = edge_odd_fall*1e15
  echo "sigma_edge_odd_fall_fs = $&value"
  let value = sigma_edge*1e15
  echo "sigma_edge_fs = $&value"

  * line noise and shrink per mV
  let value = $noise_vbn*1e6
  echo "line_noise_vbn_uv = $&value"
  let value = $noise_vbp*1e6
  echo "line_noise_vbp_uv = $&value"
  let value = $noise_vbnx*1e6
  echo "line_noise_vbnx_uv = $&value"
  let value = $noise_vbpx*1e6
  echo "line_noise_vbpx_uv = $&value"
  let value = $sensitivity_vbn*1e-3
  echo "shrink_per_mv_vbn = $&value"
  let value = $sensitivity_vbp*1e-3
  echo "shrink_per_mv_vbp = $&value"
  let value = $sensitivity_vbnx*1e-3
  echo "shrink_per_mv_vbnx = $&value"
  let value = $sensitivity_vbpx*1e-3
  echo "shrink_per_mv_vbpx = $&value"
  let value = $elements*abs($sensitivity_vbn)*$noise_vbn
  echo "jitter_line_vbn_lsb = $&value"
  let value = $elements*abs($sensitivity_vbp)*$noise_vbp
  echo "jitter_line_vbp_lsb = $&value"
  let value = $elements*abs($sensitivity_vbnx)*$noise_vbnx
  echo "jitter_line_vbnx_lsb = $&value"
  let value = $elements*abs($sensitivity_vbpx)*$noise_vbpx
  echo "jitter_line_vbpx_lsb = $&value"

  * figures
  * ngspice has no periodic noise analysis and its devices are silent in
  * transient, so these are estimates from .noise, rms for a 1 ns input.
  echo "note: jitter estimates, rms code error for a 1 ns input"
  echo "jitter_element_lsb = $&jitter_element_lsb"
  echo "jitter_bias_lsb = $&jitter_bias_lsb"
  echo "jitter_lsb = $&jitter_lsb"
else
  echo "ERROR: a step failed or a noise spectrum is not positive"
end
.endc

.end
