comp decisions: lowpass, swap and strongarm alone, settling, kickback and the strongarm's noise estimate

.param vcm=0.8 vdiff=100u rsource=20k
.include comparator_path.inc
vsupply vdd 0 {vdd}

* at the default reltol of 1e-3 the solver error flips 100 uV decisions
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17

.control
save vdd tclk tdout tsrcp tsrcn tfilta tfiltb ssrcp ssrcn sfilta sfiltb vddcomp#branch xtsa.latchp xtsa.latchn xtsa.drainp xtsa.drainn
tran 0.1n 20u 0 1n
let supply = v(vdd)[0]
let half = supply/2
let onset = supply - 0.05

* decisions, read half a period after each rising edge and again at the end of the reset
meas tran straight_plus find v(tdout) at=3u
meas tran straight_plus_held find v(tdout) at=3.45u
meas tran swapped_plus find v(tdout) at=6u
meas tran swapped_plus_held find v(tdout) at=6.45u
meas tran swapped_minus find v(tdout) at=11u
meas tran swapped_minus_held find v(tdout) at=11.45u
meas tran straight_minus find v(tdout) at=15u
meas tran straight_minus_held find v(tdout) at=15.45u
meas tran swapped_again find v(tdout) at=16u
meas tran swapped_again_held find v(tdout) at=19.9u
let high_errors = (straight_plus lt half) + (straight_plus_held lt half) + (swapped_minus lt half) + (swapped_minus_held lt half) + (swapped_again lt half) + (swapped_again_held lt half)
let low_errors = (swapped_plus gt half) + (swapped_plus_held gt half) + (straight_minus gt half) + (straight_minus_held gt half)
let decision_errors = high_errors + low_errors
echo decision_errors = $&decision_errors

* delay from the clock at the latch to dout, after each swap edge
meas tran delay_fall trig v(tclk) val=$&half td=3.4u rise=1 targ v(tdout) val=$&half td=3.4u fall=1
meas tran delay_rise trig v(tclk) val=$&half td=15.4u rise=1 targ v(tdout) val=$&half td=15.4u rise=1
let decision_delay_ns = 1e9*(delay_fall + delay_rise + abs(delay_fall - delay_rise))/2
echo decision_delay_ns = $&decision_delay_ns

* settling of a 128-code change at the median comparison, in trim steps, and the settling
* cycles that bring it to 0.1 step; the controller waits settle_cycles after a code change
* and its median comparison comes 3.5 cycles later
let settle_cycles = 3
let stepped = v(ssrcp) - v(ssrcn)
let unsettled = 1 - (v(sfilta) - v(sfiltb))/stepped[length(stepped) - 1]
let median = 1u + (settle_cycles + 3.5)*1u
meas tran unsettled_median find unsettled at=$&median
let settle_code_steps = unsettled_median
let settle_search_steps = 128*unsettled_median
echo settle_code_steps = $&settle_code_steps
echo settle_search_steps = $&settle_search_steps
let target = 0.1/128
meas tran settled when unsettled=$&target fall=1 td=1u
let settle_cycles_needed = ceil((settled - 1u)/1u - 3.5)
echo settle_cycles_needed = $&settle_cycles_needed

* kickback at the lowpass output over one period after four equal decisions
let kick = v(tfilta) - v(tsrcp)
meas tran kick_high max kick from=10.5u to=11.5u
meas tran kick_low min kick from=10.5u to=11.5u
let kickback_mv = 1e3*(abs(kick_high) + abs(kick_low) + abs(abs(kick_high) - abs(kick_low)))/2
echo kickback_mv = $&kickback_mv

* differential kickback left just before the fifth equal decision: the lowpass output less
* its settling from the source flip at 6.2 us, which the settling copy gives 5.2 us earlier
let source = v(tsrcp) - v(tsrcn)
let before = source[0]
let after = source[length(source) - 1]
let filtered = v(tfilta) - v(tfiltb)
meas tran filtered_before find filtered at=11.499u
meas tran unsettled_before find unsettled at=6.299u
let kickback_offset_uv = 1e6*(filtered_before - after - (before - after)*unsettled_before)
echo kickback_offset_uv = $&kickback_offset_uv

* static current of the comparator with the clock stopped low, and with clk high
meas tran idle_low avg i(vddcomp) from=19u to=20u
meas tran idle_high avg i(vddcomp) from=9.6u to=9.95u
let idle_low_na = -1e9*idle_low
let idle_high_na = -1e9*idle_high
echo idle_low_na = $&idle_low_na
echo idle_high_na = $&idle_high_na

* integration window: clock edge to the latch outputs leaving vdd
let latchcm = (v(xtsa.latchp) + v(xtsa.latchn))/2
let draincm = (v(xtsa.drainp) + v(xtsa.drainn))/2
meas tran edge when v(tclk)=$&half rise=1 td=10.4u
meas tran takeover when latchcm=$&onset fall=1 td=10.4u
meas tran drain_takeover find draincm at=$&takeover
let window = takeover - edge
let integration_ns = 1e9*window
echo window = $&window
echo integration_ns = $&integration_ns
let held = (supply + drain_takeover)/2

* The comparator noise is an estimate: ngspice has no periodic noise analysis and its
* devices are silent in transient. The input-referred density of the integrating phase,
* from .noise at the held operating point, is weighted by the transfer of a rectangular
* window of the measured length, sinc^2(pi f window), and integrated from 1 kHz (flicker
* over one calibration) up. The lowpass output's own noise (its kT/C) is taken out of that
* density and printed apart. Noise of the latch after the takeover is divided by the
* integration gain and left out.
delete all
alter vforcep dc = $&held
alter vforcen dc = $&held
noise v(sensep,sensen) vnp dec 20 1k 100g
setplot previous
set sensed = $curplot
noise v(nfilta,nfiltb) vnp dec 20 1k 100g
setplot previous
set filtered = $curplot
save sensep sensen nfilta nfiltb nampp nampn
ac dec 20 1k 100g
let transfer = mag((v(sensep) - v(sensen))/(v(nfilta) - v(nfiltb)))^2
let lowpass = mag((v(nfilta) - v(nfiltb))/(v(nampp) - v(nampn)))
meas ac corner when lowpass=0.7071068 fall=1
set transferred = $curplot
let lowpass_tau_us = 1e6/(2*pi*corner)
let lowpass_nbw_khz = 1e-3*corner*pi/2
echo lowpass_tau_us = $&lowpass_tau_us
echo lowpass_nbw_khz = $&lowpass_nbw_khz

setplot $sensed
set wr_singlescale
set wr_vecnames
let lowpass = {$filtered}.onoise_spectrum^2
let own = onoise_spectrum^2/{$transferred}.transfer - lowpass
wrdata comparator.txt own lowpass
.endc
.end
