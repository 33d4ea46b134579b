* amplifier fixture around the core: bias, trim DAC held at {code}, and the loads of outp and outn
* its blocks, for a configuration that does not list them
.include ../build/sch/sda_bias.spice
.include ../build/sch/sda_trim_dac.spice
.include ../build/sch/sda_lowpass.spice
.include ../build/sch/sda_swap.spice
.include ../build/sch/sda_strongarm.spice
vsupply vdd 0 {vdd}
venable en 0 {vdd}
* reference current from a cascoded source of about 50 MOhm
ireference vdd iref 5u
rreference vdd iref 50meg
vreference vref_source 0 0.8
rvref vref_source vref 1k
xbias vdd 0 iref en vbp vbpc vbnc vbn vbdac sda_bias
xdac vdd 0 foldp foldn vbdac
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 half sda_trim_dac
vtherm0 therm0 0 {floor(code/16) > 0 ? vdd : 0}
vtherm1 therm1 0 {floor(code/16) > 1 ? vdd : 0}
vtherm2 therm2 0 {floor(code/16) > 2 ? vdd : 0}
vtherm3 therm3 0 {floor(code/16) > 3 ? vdd : 0}
vtherm4 therm4 0 {floor(code/16) > 4 ? vdd : 0}
vtherm5 therm5 0 {floor(code/16) > 5 ? vdd : 0}
vtherm6 therm6 0 {floor(code/16) > 6 ? vdd : 0}
vtherm7 therm7 0 {floor(code/16) > 7 ? vdd : 0}
vtherm8 therm8 0 {floor(code/16) > 8 ? vdd : 0}
vtherm9 therm9 0 {floor(code/16) > 9 ? vdd : 0}
vtherm10 therm10 0 {floor(code/16) > 10 ? vdd : 0}
vtherm11 therm11 0 {floor(code/16) > 11 ? vdd : 0}
vtherm12 therm12 0 {floor(code/16) > 12 ? vdd : 0}
vtherm13 therm13 0 {floor(code/16) > 13 ? vdd : 0}
vtherm14 therm14 0 {floor(code/16) > 14 ? vdd : 0}
vtherm15 therm15 0 {floor(code/16) > 15 ? vdd : 0}
vtherm16 therm16 0 {floor(code/16) > 16 ? vdd : 0}
vtherm17 therm17 0 {floor(code/16) > 17 ? vdd : 0}
vtherm18 therm18 0 {floor(code/16) > 18 ? vdd : 0}
vtherm19 therm19 0 {floor(code/16) > 19 ? vdd : 0}
vtherm20 therm20 0 {floor(code/16) > 20 ? vdd : 0}
vtherm21 therm21 0 {floor(code/16) > 21 ? vdd : 0}
vtherm22 therm22 0 {floor(code/16) > 22 ? vdd : 0}
vtherm23 therm23 0 {floor(code/16) > 23 ? vdd : 0}
vtherm24 therm24 0 {floor(code/16) > 24 ? vdd : 0}
vtherm25 therm25 0 {floor(code/16) > 25 ? vdd : 0}
vtherm26 therm26 0 {floor(code/16) > 26 ? vdd : 0}
vtherm27 therm27 0 {floor(code/16) > 27 ? vdd : 0}
vtherm28 therm28 0 {floor(code/16) > 28 ? vdd : 0}
vtherm29 therm29 0 {floor(code/16) > 29 ? vdd : 0}
vtherm30 therm30 0 {floor(code/16) > 30 ? vdd : 0}
vbin0 bin0 0 {floor(code/1) - 2*floor(code/2) > 0.5 ? vdd : 0}
vbin1 bin1 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
vbin2 bin2 0 {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
vbin3 bin3 0 {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
vhalf half 0 {floor(2*code) - 2*floor(code) > 0.5 ? vdd : 0}
xlowpass 0 outp outn filteredp filteredn sda_lowpass
xswap vdd 0 filteredp filteredn 0 vdd comparep comparen sda_swap
xcomparator vdd 0 comparep comparen 0 decision sda_strongarm
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
