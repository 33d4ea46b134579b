sda_trim_dac monotonicity over all 512 codes, and its half-step cell, into the folding nodes of the core

.param vicm=0.5
* the core from its schematic leaves: Newton steps through the extracted core fail at most codes
.include ../build/sch/sda_ota.spice
.include ../build/sch/sda_cmfb.spice
.include ../build/sch/sda_feedback.spice
.include core_wires.inc

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* reference current from a cascoded source of about 50 MOhm
ireference vdd iref 5u
rreference vdd iref 50meg
vreference vref_source 0 0.8
rvref vref_source vref 1k

* inputs shorted to the common mode
vcommon common 0 {vicm}
rsourcep common inp 200
rsourcen common inn 200

xbias vdd 0 iref en vbp vbpc vbnc vbn vbdac sda_bias
xota vdd 0 vinp vinn outp outn foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd 0 outp outn vref cmctl vbn vbnc shift shift sda_cmfb
xfeedback inp inn vinp vinn outp outn 0 sda_feedback
xwires 0 vinp vinn outp outn foldp foldn cmctl sda_core_wires
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* current sense between the dac and the folding nodes
vsense_p dac_p foldp 0
vsense_n dac_n foldn 0
* the dac's own sinks return half its current at each output, so its total is sensed in its supply
vsense_supply vdd dac_supply 0

* outputs and bias nets start near their operating points for the first code
.nodeset v(outp)=0.8 v(outn)=0.8 v(vbp)={vdd-1.25} v(vbpc)={vdd-1.43} v(vbnc)=1.07 v(vbn)=0.63 v(foldp)=0.35 v(foldn)=0.35

xdac dac_supply 0 dac_p dac_n vbdac
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21
+ therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11
+ therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 half sda_trim_dac

* control bits decoded from the swept code; each point starts from the last one, so no point needs gmin stepping
vcode code 0 0
btherm30 therm30 0 v = v(code) > 495.5 ? {vdd} : 0
btherm29 therm29 0 v = v(code) > 479.5 ? {vdd} : 0
btherm28 therm28 0 v = v(code) > 463.5 ? {vdd} : 0
btherm27 therm27 0 v = v(code) > 447.5 ? {vdd} : 0
btherm26 therm26 0 v = v(code) > 431.5 ? {vdd} : 0
btherm25 therm25 0 v = v(code) > 415.5 ? {vdd} : 0
btherm24 therm24 0 v = v(code) > 399.5 ? {vdd} : 0
btherm23 therm23 0 v = v(code) > 383.5 ? {vdd} : 0
btherm22 therm22 0 v = v(code) > 367.5 ? {vdd} : 0
btherm21 therm21 0 v = v(code) > 351.5 ? {vdd} : 0
btherm20 therm20 0 v = v(code) > 335.5 ? {vdd} : 0
btherm19 therm19 0 v = v(code) > 319.5 ? {vdd} : 0
btherm18 therm18 0 v = v(code) > 303.5 ? {vdd} : 0
btherm17 therm17 0 v = v(code) > 287.5 ? {vdd} : 0
btherm16 therm16 0 v = v(code) > 271.5 ? {vdd} : 0
btherm15 therm15 0 v = v(code) > 255.5 ? {vdd} : 0
btherm14 therm14 0 v = v(code) > 239.5 ? {vdd} : 0
btherm13 therm13 0 v = v(code) > 223.5 ? {vdd} : 0
btherm12 therm12 0 v = v(code) > 207.5 ? {vdd} : 0
btherm11 therm11 0 v = v(code) > 191.5 ? {vdd} : 0
btherm10 therm10 0 v = v(code) > 175.5 ? {vdd} : 0
btherm9 therm9 0 v = v(code) > 159.5 ? {vdd} : 0
btherm8 therm8 0 v = v(code) > 143.5 ? {vdd} : 0
btherm7 therm7 0 v = v(code) > 127.5 ? {vdd} : 0
btherm6 therm6 0 v = v(code) > 111.5 ? {vdd} : 0
btherm5 therm5 0 v = v(code) > 95.5 ? {vdd} : 0
btherm4 therm4 0 v = v(code) > 79.5 ? {vdd} : 0
btherm3 therm3 0 v = v(code) > 63.5 ? {vdd} : 0
btherm2 therm2 0 v = v(code) > 47.5 ? {vdd} : 0
btherm1 therm1 0 v = v(code) > 31.5 ? {vdd} : 0
btherm0 therm0 0 v = v(code) > 15.5 ? {vdd} : 0
bbin3 bin3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bbin2 bin2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bbin1 bin1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bbin0 bin0 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
* the half-step cell is off in the first sweep and on in the second
vhalf half 0 0

.save i(vsense_p) i(vsense_n) v(foldp) v(foldn) v(code)
+ @m.xdac.xmsink_positive.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmsink_negative.msky130_fd_pr__nfet_01v8[id]
* the step is 0.4 % of either current, so the solver tolerance must sit far below it
.options reltol=1e-6 abstol=1e-15
.dc vcode 0 511 1

.control
run
let differential = i(vsense_p) - i(vsense_n)
* the dac's own sinks take back half its current at each output, so the source total adds them
let total = i(vsense_p) + i(vsense_n) + @m.xdac.xmsink_positive.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xmsink_negative.msky130_fd_pr__nfet_01v8[id]
let fold_min_v = min(vecmin(v(foldp)), vecmin(v(foldn)))
let fold_max_v = max(vecmax(v(foldp)), vecmax(v(foldn)))
print fold_min_v fold_max_v
let code = v(code)
set wr_singlescale
set wr_vecnames
wrdata dac.txt code differential total
let supply = @vsupply[dc]
alter vhalf dc = $&supply
dc vcode 0 511 73
let differential = i(vsense_p) - i(vsense_n)
let code = v(code)
wrdata dac_half.txt code differential
.endc

.end
