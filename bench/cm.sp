cm: output common mode while carrying the 1.0 Vpp tone, and the detector's gain at the tone peak

.param vdd=1.8 vicm=0.5 code=256 amplitude=62.5m
.include amplifier.inc
.include ../spice/sda_core.spice
.include ../build/sch/sda_cmfb.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core

vsourcep sourcep 0 sin({vicm} {amplitude} 10k)
vsourcen sourcen 0 sin({vicm} {-amplitude} 10k)
rsourcep sourcep inp 200
rsourcen sourcen inn 200

* a copy of the detector, its outputs driven to the tone peak, its cmctl held near the loop's
xdetector vdd 0 detectp detectn vref detect_control vbn sda_cmfb
vdetectcm detect_common 0 0.8
vdetectp detectp detect_common 0
vdetectn detect_common detectn 0
vdetectcontrol detect_control 0 0.65

.control
save v(outp) v(outn) v(vref) i(vdetectcontrol)
tran 100n 300u
let error = abs((v(outp) + v(outn)) / 2 - v(vref))
meas tran vocm_peak max error from=100u to=300u
let vocm_error_mv = vocm_peak * 1e3
print vocm_error_mv

dc vdetectcm 0.795 0.805 0.01
let rest = (i(vdetectcontrol)[1] - i(vdetectcontrol)[0]) / 0.01
set rest_gain = $&rest
alter vdetectp dc=0.25
alter vdetectn dc=0.25
dc vdetectcm 0.795 0.805 0.01
let peak = (i(vdetectcontrol)[1] - i(vdetectcontrol)[0]) / 0.01
let detector_rest_us = $rest_gain * 1e6
let detector_peak_ratio = peak / $rest_gain
print detector_rest_us detector_peak_ratio
.endc
.end
