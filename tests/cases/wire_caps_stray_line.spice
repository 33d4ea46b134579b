* hand-written extraction with a line that is neither a device nor a directive
.subckt small vss a b
Cw0 a vss 1e-13
a b 3e-14
.ends small
