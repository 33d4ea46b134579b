v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-threshold nfet carries the 0.8 V level alone: about 0.5 kOhm at ss_1v62_m40,
where nfet_01v8 sits at threshold and its noise grows steeply with the common mode} 160 -110 0 0 0.2 0.2 {}
T {pfet: about 120 kOhm at 0.8 V and tt, it helps only toward vdd; small, to load the comparator input lightly} 160 280 0 0 0.2 0.2 {}
T {straight: outa = ina, outb = inb while swap is low} 160 -60 0 0 0.2 0.2 {}
T {exchanged: outa = inb, outb = ina while swap is high} 560 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=ina}
C {devices/ipin.sym} 40 -110 0 0 {name=p4 lab=inb}
C {devices/ipin.sym} 40 -80 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} 40 -50 0 0 {name=p6 lab=swapb}
C {devices/opin.sym} 100 -140 0 0 {name=p7 lab=outa}
C {devices/opin.sym} 100 -110 0 0 {name=p8 lab=outb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l5 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 220 170 0 0 {name=l6 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 220 230 0 0 {name=l7 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 220 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l13 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 420 170 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M5 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l18 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 620 170 0 0 {name=l22 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M7 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l26 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l29 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 820 170 0 0 {name=l30 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
