startup: settling after en from outputs at either rail, and after a supply ramp

.param vdd=1.8 vicm=0.5 from_top=0 ramp=0
.include chip.inc
vsupply vdd 0 pwl(0 {ramp > 0.5 ? 0 : vdd} 10u {vdd})
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
venable enable_source 0 pwl(0 0 {ramp > 0.5 ? 12u : 0.3u} 0 {ramp > 0.5 ? 12.005u : 0.305u} {vdd})
.ic v(outp)={from_top * vdd} v(outn)={from_top * vdd}

* each run ends before the controller leaves its 32-cycle wait. meas.settle takes each record to
* its stop time, the common mode to v(vref) and the difference to the expected one in startup.txt.
* each record covers at least 30 us after en, so an output that never settles reads at least that
.control
* no decision falls in these runs, so trtol keeps its default of 7, which ngspice otherwise lowers
* to 1 for the whole circuit because of the co-simulated controller
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vref) v(en)
echo "stop expected" > startup.txt
set stop = 33e-6
tran 20n $stop
let common = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
let reference = v(vref)
let enable = v(en)
wrdata start_low.txt common difference reference enable
* inputs shorted, so no difference
echo "$stop 0" >> startup.txt
alterparam from_top=1
reset
tran 20n $stop
let common = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
let reference = v(vref)
let enable = v(en)
wrdata start_high.txt common difference reference enable
echo "$stop 0" >> startup.txt
alterparam from_top=0
alterparam ramp=1
reset
set stop = 44e-6
tran 20n $stop
let common = (v(outp) + v(outn)) / 2
let difference = v(outp) - v(outn)
let reference = v(vref)
let enable = v(en)
wrdata start_ramp.txt common difference reference enable
echo "$stop 0" >> startup.txt
.endc
.end
