thd: 1.0 Vpp differential output at 10 kHz, four whole periods after one to settle

.param vdd=1.8 vicm=0.5 code=256 amplitude=62.5m
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core

vsourcep sourcep 0 sin({vicm} {amplitude} 10k)
vsourcen sourcen 0 sin({vicm} {-amplitude} 10k)
rsourcep sourcep inp 200
rsourcen sourcen inn 200

.options reltol=1e-5
.tran 50n 500u 0 50n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
linearize v(outp) v(outn)
let output = v(outp) - v(outn)
wrdata thd.txt output
.endc
.end
