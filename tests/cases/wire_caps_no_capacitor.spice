* hand-written extraction with devices and no wire capacitance
.subckt small vss a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=8
.ends small
