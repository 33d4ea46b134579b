* wire loads of the drawn core for benches that build it from its schematic leaves, from the extraction of
* sda_core by signoff/sda_core.toml on 2026-12-28 (make wire-caps; capacitance to every other net, coupling
* counted); outp and outn carry their drive nets and the n-wells of the Rf strings too
.subckt sda_core_wires vss vinp vinn outp outn foldp foldn cmctl
cvinp vinp vss 122f
cvinn vinn vss 115f
coutp outp vss 1712f
coutn outn vss 1686f
cfoldp foldp vss 307f
cfoldn foldn vss 311f
ccmctl cmctl vss 406f
.ends
