* hand-written extraction with a garbled value
.subckt small vss a b
Cw0 a vss 1e-13
Cw1 a b 3e-1x4
.ends small
