.subckt sda_core_wires vss vinp vinn outp outn foldp foldn cmctl
* input nodes run the length of the resistor array
cvinp vinp vss 15f
cvinn vinn vss 15f
coutp outp vss 30f
coutn outn vss 30f
cfoldp foldp vss 10f
cfoldn foldn vss 10f
ccmctl cmctl vss 10f
.ends
