startup: settling after en from outputs at either rail, and after a supply ramp

.param vdd=1.8 vicm=0.5 from_top=0 ramp=0
.include chip.inc
vsupply vdd 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 10u {vdd})
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
venable enable_source 0 pwl(0 0 {ramp > 0.5 ? 12u : 0.3u} 0 {ramp > 0.5 ? 12.005u : 0.305u} {vdd})
.ic v(outp)={from_top * vdd} v(outn)={from_top * vdd}

* each run ends before the controller leaves its 32-cycle wait
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20n 33u
let common = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
wrdata start_low.txt common difference
alterparam from_top=1
reset
tran 20n 33u
let common = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
wrdata start_high.txt common difference
alterparam from_top=0
alterparam ramp=1
reset
tran 20n 44u
let common = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
wrdata start_ramp.txt common difference
.endc
.end
