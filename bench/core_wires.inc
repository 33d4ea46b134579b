* wire loads of the drawn core for benches that build it from its schematic leaves,
* from the extraction of sda_core (capacitance to every other net, coupling counted)
.subckt sda_core_wires vss vinp vinn outp outn foldp foldn cmctl
cvinp vinp vss 63f
cvinn vinn vss 54f
coutp outp vss 49f
coutn outn vss 54f
cfoldp foldp vss 20f
cfoldn foldn vss 20f
ccmctl cmctl vss 20f
.ends
