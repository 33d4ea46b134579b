* whole circuit with the core from its schematic leaves and the extraction's wire loads, in its fixture
.include ../spice/sokdiagamp.spice
.include ../build/sch/sda_ota.spice
.include ../build/sch/sda_cmfb.spice
.include ../build/sch/sda_feedback.spice
.include core_wires.inc
.include fixture.inc
xdut vdd 0 inp inn outp outn vref iref en clk done sokdiagamp_schematic

.subckt sokdiagamp_schematic vdd vss inp inn outp outn vref iref en clk done
xota vdd vss vinp vinn outp outn foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd vss outp outn vref cmctl vbn vbnc shift shift sda_cmfb
xfeedback inp inn vinp vinn outp outn vss sda_feedback
xwires vss vinp vinn outp outn foldp foldn cmctl sda_core_wires
xperiphery vdd vss outp outn iref en clk done foldp foldn vbp vbpc vbnc vbn sda_periphery
.ends
