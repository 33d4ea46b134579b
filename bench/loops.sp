loops: differential and common-mode loop gain, broken at the OTA outputs by series probes, and the summing diode's own loop

.param vdd=1.8 vicm=0.5 code=256
.include amplifier.inc
.include ../spice/sda_core.spice

* the probes join the ota outputs to the nodes that feed rf and the detector
xcore vdd 0 inp inn outp outn otap otan vref foldp foldn vbp vbpc vbnc vbn sda_core
vprobep outp otap dc 0 ac 0
vproben outn otan dc 0 ac 0
iinjectp 0 otap dc 0 ac 0
iinjectn 0 otan dc 0 ac 0

* the level-shifted summing diode of a second detector, its inputs at vref, broken between the follower and the mirror gates
.include ../build/sch/sda_cmfb.spice
xlocal vdd 0 vref vref vref localcmctl vbn vbnc localshift localmirror sda_cmfb
vprobelocal localmirror localshift dc 0 ac 0
iinjectlocal 0 localshift dc 0 ac 0

vcommon common 0 {vicm}
rsourcep common inp 200
rsourcen common inn 200

.control
set wr_singlescale
set wr_vecnames
save v(otap) v(otan) v(outp) v(outn) i(vprobep) i(vproben) v(localshift) v(localmirror) i(vprobelocal)

* differential: voltage probe, then current injection
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 1k 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iinjectp acmag=1
alter iinjectn acmag=1
alter iinjectn acphase=180
ac dec 20 1k 1g
let vx = (ac1.v(otap) - ac1.v(otan)) / 2
let vy = (ac1.v(outp) - ac1.v(outn)) / 2
let ip = (ac2.i(vproben) - ac2.i(vprobep)) / 2
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let ip_re = real(ip)
let ip_im = imag(ip)
wrdata dm.txt vx_re vx_im vy_re vy_im ip_re ip_im

* common mode: the same with both sides in phase
alter iinjectp acmag=0
alter iinjectn acmag=0
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
ac dec 20 1k 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iinjectp acmag=1
alter iinjectn acmag=1
alter iinjectn acphase=0
ac dec 20 1k 1g
let vx = (ac3.v(otap) + ac3.v(otan)) / 2
let vy = (ac3.v(outp) + ac3.v(outn)) / 2
let ip = -(ac4.i(vproben) + ac4.i(vprobep)) / 2
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let ip_re = real(ip)
let ip_im = imag(ip)
wrdata cm.txt vx_re vx_im vy_re vy_im ip_re ip_im

* summing diode
alter iinjectp acmag=0
alter iinjectn acmag=0
alter vprobelocal acmag=1
ac dec 20 1k 1g
set local_voltage = $curplot
alter vprobelocal acmag=0
alter iinjectlocal acmag=1
ac dec 20 1k 1g
let vx = {$local_voltage}.v(localshift)
let vy = {$local_voltage}.v(localmirror)
let ip = -i(vprobelocal)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let ip_re = real(ip)
let ip_im = imag(ip)
wrdata local.txt vx_re vx_im vy_re vy_im ip_re ip_im
.endc
.end
