v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 223 kOhm at tt: with 2.0 pF and the comparator input, tau 0.5 us} 230 -20 0 0 0.2 0.2 {}
T {280 um2 of inverted gate, 2.0 pF at 0.8 V;
kT/C 64 uV differential, 16 uV input-referred} 450 -20 0 0 0.2 0.2 {}
T {same as the a side} 230 180 0 0 0.2 0.2 {}
T {same as the a side} 450 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -100 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 40 -60 0 0 {name=p2 lab=ina}
C {devices/ipin.sym} 40 -20 0 0 {name=p3 lab=inb}
C {devices/opin.sym} 100 -60 0 0 {name=p4 lab=outa}
C {devices/opin.sym} 100 -20 0 0 {name=p5 lab=outb}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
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
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R2
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l8 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 200 230 0 0 {name=l9 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=vss}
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
