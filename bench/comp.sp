comparator path: lowpass, swap and strongarm decisions, kickback and noise estimate

.param vcm=0.8 vdiff=100u rsource=20k
.param vdd=1.8 vicm=0.5 code=256

* the amplifier, inputs shorted, for its noise at the comparator and the trim step
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core
vcommon common 0 dc {vicm} ac 1
rsourcep common inp 200
rsourcen common inn 200

* at the default reltol of 1e-3 the solver error flips 100 uV decisions
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17

vddcomp vddcomp 0 {vdd}

* amplifier outputs: closed-loop output resistance 1/(beta gm1) and the adc capacitors
vtp tsrcp 0 pwl(0 {vcm+vdiff/2} 6.2u {vcm+vdiff/2} 6.201u {vcm-vdiff/2})
vtn tsrcn 0 pwl(0 {vcm-vdiff/2} 6.2u {vcm-vdiff/2} 6.201u {vcm+vdiff/2})
rtp tsrcp tampp {rsource}
rtn tsrcn tampn {rsource}
ctp tampp 0 2p
ctn tampn 0 2p

* clock and swap through kit cells
vclk clkin 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u 16)
xclkbuf clkin 0 0 vdd vdd tclk sky130_fd_sc_hd__buf_2
vswap swapin 0 pwl(0 0 3.2u 0 3.201u {vdd} 11.2u {vdd} 11.201u 0 14.2u 0 14.201u {vdd})
xswapbuf swapin 0 0 vdd vdd tswap sky130_fd_sc_hd__buf_2
xswapinv swapin 0 0 vdd vdd tswapb sky130_fd_sc_hd__inv_2

* decision path
xtlp 0 tampp tampn tfilta tfiltb sda_lowpass
xtsw vdd 0 tfilta tfiltb tswap tswapb tcmpp tcmpn sda_swap
xtsa vddcomp 0 tcmpp tcmpn tclk tdout sda_strongarm
xtload tdout 0 0 vdd vdd tdoutbuf sky130_fd_sc_hd__buf_2

* noise copy, held in its integration phase
* clk is high, the latch nodes are held at vdd and the drains halfway down to where the
* latch takes over, so the pair's drain currents flow into vforce and hsense reads them
vnp nsrcp 0 dc {vcm} ac 0.5
vnn nsrcn 0 dc {vcm} ac 0.5 180
rnp nsrcp nampp {rsource}
rnn nsrcn nampn {rsource}
cnp nampp 0 2p
cnn nampn 0 2p
xnclkbuf vdd 0 0 vdd vdd nclk sky130_fd_sc_hd__buf_2
xnswapbuf 0 0 0 vdd vdd nswap sky130_fd_sc_hd__buf_2
xnswapinv 0 0 0 vdd vdd nswapb sky130_fd_sc_hd__inv_2
xnlp 0 nampp nampn nfilta nfiltb sda_lowpass
xnsw vdd 0 nfilta nfiltb nswap nswapb ncmpp ncmpn sda_swap
xnsa vdd 0 ncmpp ncmpn nclk ndout sda_strongarm
xnload ndout 0 0 vdd vdd ndoutbuf sky130_fd_sc_hd__buf_2
vforcep xnsa.drainp 0 dc {vdd-0.3}
vforcen xnsa.drainn 0 dc {vdd-0.3}
vholdp xnsa.latchp 0 dc {vdd}
vholdn xnsa.latchn 0 dc {vdd}
hsensep sensep 0 vforcep 1
hsensen sensen 0 vforcen 1

.control
save vdd tclk tdout tsrcp tsrcn tfilta tfiltb tcmpp tcmpn vddcomp#branch xtsa.latchp xtsa.latchn xtsa.drainp xtsa.drainn
tran 0.1n 20u 0 1n
set decided = $curplot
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
meas tran straight_minus find v(tdout) at=14u
meas tran straight_minus_held find v(tdout) at=14.45u
meas tran swapped_again find v(tdout) at=16u
meas tran swapped_again_held find v(tdout) at=19.9u
let high_errors = (straight_plus lt half) + (straight_plus_held lt half) + (swapped_minus lt half) + (swapped_minus_held lt half) + (swapped_again lt half) + (swapped_again_held lt half)
let low_errors = (swapped_plus gt half) + (swapped_plus_held gt half) + (straight_minus gt half) + (straight_minus_held gt half)
let decision_errors = high_errors + low_errors
echo decision_errors = $&decision_errors

* delay from the clock at the latch to dout, after each swap edge
meas tran delay_fall trig v(tclk) val=$&half td=3.4u rise=1 targ v(tdout) val=$&half td=3.4u fall=1
meas tran delay_rise trig v(tclk) val=$&half td=14.4u rise=1 targ v(tdout) val=$&half td=14.4u rise=1
let decision_delay_ns = 1e9*(delay_fall + delay_rise + abs(delay_fall - delay_rise))/2
echo decision_delay_ns = $&decision_delay_ns

* kickback at the lowpass output over one steady period
let kick = v(tfilta) - v(tsrcp)
meas tran kick_high max kick from=9.5u to=10.5u
meas tran kick_low min kick from=9.5u to=10.5u
let kickback_mv = 1e3*(abs(kick_high) + abs(kick_low) + abs(abs(kick_high) - abs(kick_low)))/2
echo kickback_mv = $&kickback_mv

* differential error at the comparator input just before a decision, swapped here
let residue = v(tcmpp) - v(tcmpn) - (v(tsrcn) - v(tsrcp))
meas tran residue_before find residue at=10.499u
let kickback_offset_uv = 1e6*residue_before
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
set window_value = $&window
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
wrdata comp.txt own lowpass

* amplifier noise at the comparator, through the lowpass, and the trim step
* the tight tolerances of the decisions leave this operating point unconverged
option reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-14
delete all
noise v(filteredp,filteredn) vcommon dec 20 100 100meg
let amplifier_uv = onoise_total * 1e6
set amplifier_value = $&amplifier_uv
alterparam code=0
reset
op
let bottom = v(outp) - v(outn)
set bottom = $&bottom
alterparam code=511
reset
op
let lsb_uv = (v(outp) - v(outn) - $bottom) / 511 / 4 * 1e6
echo "window lsb_uv amplifier_uv" > comp_values.txt
echo "$window_value $&lsb_uv $amplifier_value" >> comp_values.txt
.endc
.end
