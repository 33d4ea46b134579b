conversion: output common mode caused by a differential input, at 10 kHz

.param vdd=1.8 vicm=0.5 code=256
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core

vsourcep sourcep 0 dc {vicm} ac 0.5
vsourcen sourcen 0 dc {vicm} ac 0.5 180
rsourcep sourcep inp 200
rsourcen sourcen inn 200

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sourcep) v(sourcen)
ac lin 1 10k 10k
let common = (v(outp) + v(outn)) / 2
let difference = v(sourcep) - v(sourcen)
let cm_re = real(common)
let cm_im = imag(common)
let dm_re = real(difference)
let dm_im = imag(difference)
wrdata conversion.txt cm_re cm_im dm_re dm_im
.endc
.end
