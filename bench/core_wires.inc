* wire loads of the drawn core for benches that build it from its schematic leaves, from the extraction of
* sda_core on 2026-12-25 (capacitance to every other net, coupling counted); outp and outn carry their drive nets too
.subckt sda_core_wires vss vinp vinn outp outn foldp foldn cmctl
cvinp vinp vss 88f
cvinn vinn vss 71f
coutp outp vss 198f
coutn outn vss 214f
cfoldp foldp vss 20f
cfoldn foldn vss 20f
ccmctl cmctl vss 376f
.ends
