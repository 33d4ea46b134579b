* drivep and driven are the ota outputs, outp and outn the nodes that feed rf and the detector.
* The level above joins each pair; the loops bench breaks the loop between them.
.subckt sda_core vdd vss inp inn outp outn drivep driven vref foldp foldn vbp vbpc vbnc vbn
xota vdd vss vinp vinn drivep driven foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd vss outp outn vref cmctl vbn vbnc shift shift sda_cmfb
xfeedback inp inn vinp vinn outp outn vss sda_feedback
.ends
