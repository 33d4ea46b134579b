gain: closed-loop dc gain and the tail's headroom

.param vdd=1.8 vicm=0.5 code=256
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core

vcommon common 0 {vicm}
vdifference sourcep common 0
rsourcep sourcep inp 200
rsourcen common inn 200

.control
op
let tail_vsd = v(vdd) - v(xcore.xota.tail)
let output_cm = (v(outp) + v(outn))/2
print tail_vsd output_cm
dc vdifference -0.05 0.05 0.05
let swing = v(outp) - v(outn)
let gain = abs((swing[2] - swing[0]) / 0.1)
print gain
.endc
.end
