.include sda_core.spice
.include sda_logic.spice

.subckt sokdiagamp vdd vss inp inn outp outn vref iref en clk done
xcore vdd vss inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core
xperiphery vdd vss outp outn iref en clk done foldp foldn vbp vbpc vbnc vbn sda_periphery
.ends

* the blocks around the drawn core: bias, trim, comparator path and logic
.subckt sda_periphery vdd vss outp outn iref en clk done foldp foldn vbp vbpc vbnc vbn
xbias vdd vss iref bias_en vbp vbpc vbnc vbn vbdac sda_bias
xdac vdd vss foldp foldn vbdac
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 half sda_trim_dac
xlowpass vss outp outn filteredp filteredn sda_lowpass
xswap vdd vss filteredp filteredn swap swapb comparep comparen sda_swap
xcomparator vdd vss comparep comparen clk_cmp cmp sda_strongarm
xlogic vdd vss clk en cmp bias_en clk_cmp swap swapb
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 half done sda_logic
.ends
