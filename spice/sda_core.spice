.include sda_core_wires.spice

.subckt sda_core vdd vss inp inn outp outn vref foldp foldn vbp vbpc vbnc vbn
xota vdd vss vinp vinn outp outn foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd vss outp outn vref cmctl vbn vbnc sda_cmfb
xfeedback inp inn vinp vinn outp outn vss sda_feedback
* estimated routing, removed once the core is extracted
xwires vss vinp vinn outp outn foldp foldn cmctl sda_core_wires
.ends
