cal: one calibration, then the input offset with the code held at three input common modes

.param vdd=1.8 vicm=0.5
.include chip.inc
vsupply vdd 0 {vdd}

* inputs shorted; after done the common mode steps to 0.4 and 0.6 V with the code held
vsourcep sourcep 0 pwl(0 {vicm} 245u {vicm} 246u 0.4 270u 0.4 271u 0.6)
vsourcen sourcen 0 pwl(0 {vicm} 245u {vicm} 246u 0.4 270u 0.4 271u 0.6)
venable enable_source 0 pwl(0 0 5.2u 0 5.205u {vdd})

.save v(outp) v(outn) v(done)
* the strongarm decides wrongly at the default reltol of 1e-3
.options reltol=1e-4
.tran 100n 295u

.control
let done_time = 1
run
meas tran done_time when v(done)=0.9 rise=1
let difference = v(outp) - v(outn)
meas tran untrimmed avg difference from=25u to=37u
meas tran middle avg difference from=235u to=244u
meas tran low avg difference from=260u to=269u
meas tran high avg difference from=285u to=294u
echo "done untrimmed middle low high" > cal.txt
echo "$&done_time $&untrimmed $&middle $&low $&high" >> cal.txt
.endc
.end
