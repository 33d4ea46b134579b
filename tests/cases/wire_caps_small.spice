* hand-written extraction of a small cell: a, b and c with 0.5 pF in all
.subckt small vss a b c
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=8
Cw0 a vss 1e-13
Cw1 a b 3e-14
Cw2 b vss 20f
C3 c vss 0.3p
C4 b c
+ 50f
C5 a a 1p
.ends small
