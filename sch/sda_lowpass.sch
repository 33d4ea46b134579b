v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eight 50 um segments: with 2.0 pF and the comparator input, tau 0.87 us at tt, 0.76 to 0.99 us over the corners;
0.5 us let 0.57 step of amplifier noise into each decision} -300 -80 0 0 0.2 0.2 {}
T {280 um2 of inverted gate, 2.0 pF at 0.8 V;
kT/C 64 uV differential, 16 uV input-referred} 450 -20 0 0 0.2 0.2 {}
T {same as the a side} -300 120 0 0 0.2 0.2 {}
T {same as the a side} 450 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -100 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 40 -60 0 0 {name=p2 lab=ina}
C {devices/ipin.sym} 40 -20 0 0 {name=p3 lab=inb}
C {devices/opin.sym} 100 -60 0 0 {name=p4 lab=outa}
C {devices/opin.sym} 100 -20 0 0 {name=p5 lab=outb}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=lR1a sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} -300 30 0 0 {name=lR1b sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -320 0 0 0 {name=lR1c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -230 0 0 0 {name=R2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -230 -30 0 0 {name=lR2a sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -230 30 0 0 {name=lR2b sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -250 0 0 0 {name=lR2c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 0 0 0 {name=R3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -160 -30 0 0 {name=lR3a sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -160 30 0 0 {name=lR3b sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} -180 0 0 0 {name=lR3c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -90 0 0 0 {name=R4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -90 -30 0 0 {name=lR4a sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} -90 30 0 0 {name=lR4b sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} -110 0 0 0 {name=lR4c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 0 0 0 {name=R5
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 -30 0 0 {name=lR5a sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} -20 30 0 0 {name=lR5b sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} -40 0 0 0 {name=lR5c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 50 0 0 0 {name=R6
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 50 -30 0 0 {name=lR6a sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 50 30 0 0 {name=lR6b sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 30 0 0 0 {name=lR6c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R7
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=lR7a sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 120 30 0 0 {name=lR7b sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 100 0 0 0 {name=lR7c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 190 0 0 0 {name=R8
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 190 -30 0 0 {name=lR8a sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 190 30 0 0 {name=lR8b sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 170 0 0 0 {name=lR8c sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1
L=14
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 200 0 0 {name=R9
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 170 0 0 {name=lR9a sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -300 230 0 0 {name=lR9b sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -320 200 0 0 {name=lR9c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -230 200 0 0 {name=R10
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -230 170 0 0 {name=lR10a sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -230 230 0 0 {name=lR10b sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -250 200 0 0 {name=lR10c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 200 0 0 {name=R11
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -160 170 0 0 {name=lR11a sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -160 230 0 0 {name=lR11b sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -180 200 0 0 {name=lR11c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -90 200 0 0 {name=R12
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -90 170 0 0 {name=lR12a sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -90 230 0 0 {name=lR12b sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -110 200 0 0 {name=lR12c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -20 200 0 0 {name=R13
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 170 0 0 {name=lR13a sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -20 230 0 0 {name=lR13b sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -40 200 0 0 {name=lR13c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 50 200 0 0 {name=R14
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 50 170 0 0 {name=lR14a sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 50 230 0 0 {name=lR14b sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 30 200 0 0 {name=lR14c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 200 0 0 {name=R15
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=lR15a sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 120 230 0 0 {name=lR15b sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 100 200 0 0 {name=lR15c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 190 200 0 0 {name=R16
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 190 170 0 0 {name=lR16a sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 190 230 0 0 {name=lR16b sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 170 200 0 0 {name=lR16c sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2
L=14
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 420 170 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l14 sig_type=std_logic lab=vss}
