cm_drawn: output common mode of the drawn core at rest and while carrying the 1.0 Vpp tone, from its outputs alone

.param vdd=1.8 vicm=0.5 code=256 amplitude=62.5m
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core

vsourcep sourcep 0 sin({vicm} {amplitude} 10k)
vsourcen sourcen 0 sin({vicm} {-amplitude} 10k)
rsourcep sourcep inp 200
rsourcen sourcen inn 200

.control
* no tone at the operating point
op
let static_error_mv = ((v(outp) + v(outn)) / 2 - v(vref)) * 1e3
print static_error_mv

save v(outp) v(outn) v(vref)
tran 100n 300u

* peak deviation over two whole periods
let error = abs((v(outp) + v(outn)) / 2 - v(vref))
meas tran vocm_peak max error from=100u to=300u
let vocm_error_mv = vocm_peak * 1e3
print vocm_error_mv
.endc
.end
