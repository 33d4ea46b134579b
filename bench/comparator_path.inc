* decision path from a source of {rsource} and 2 pF, a resting copy for its settling,
* and a strongarm copy held in its integration phase for .noise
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
vswap swapin 0 pwl(0 0 3.2u 0 3.201u {vdd} 12.2u {vdd} 12.201u 0 15.2u 0 15.201u {vdd})
xswapbuf swapin 0 0 vdd vdd tswap sky130_fd_sc_hd__buf_2
xswapinv swapin 0 0 vdd vdd tswapb sky130_fd_sc_hd__inv_2

* decision path
xtlp 0 tampp tampn tfilta tfiltb sda_lowpass
xtsw vdd 0 tfilta tfiltb tswap tswapb tcmpp tcmpn sda_swap
xtsa vddcomp 0 tcmpp tcmpn tclk tdout sda_strongarm
xtload tdout 0 0 vdd vdd tdoutbuf sky130_fd_sc_hd__buf_2

* settling copy: the largest code change within a search, 128 codes of about 0.5 mV at the outputs
.param vstep=64m
vsp ssrcp 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm+vstep/2})
vsn ssrcn 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm-vstep/2})
rsp ssrcp sampp {rsource}
rsn ssrcn sampn {rsource}
csp sampp 0 2p
csn sampn 0 2p
xslp 0 sampp sampn sfilta sfiltb sda_lowpass
xssw vdd 0 sfilta sfiltb 0 vdd scmpp scmpn sda_swap
xssa vdd 0 scmpp scmpn 0 sdout sda_strongarm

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
