* hand-written extraction cut off before its .ends
.subckt small vss a b
Cw0 a vss 1e-13
Cw1 a b 3e-14
