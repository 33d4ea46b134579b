v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {narrow switch limits the evaluation current:
a slow integration (26 to 48 ns) lowers the noise} 140 560 0 0 0.2 0.2 {}
T {four 4/0.5 fingers a side: near weak inversion, so the pair's higher gm/I
takes the noise to about 0.16 trim step; its kickback lands on the 4 pF lowpass} 140 360 0 0 0.2 0.2 {}
T {two 10/10 fingers, about 1.4 pF each,
so the four-finger pair integrates for about 28 ns at tt} 640 360 0 0 0.2 0.2 {}
T {small latch: fast regeneration, light latch nodes} 140 160 0 0 0.2 0.2 {}
T {latch nodes: 1 um, enough for a few tens of fF} 640 -40 0 0 0.2 0.2 {}
T {drains: 4 um, so that the drains rise with the losing latch node in reset;
with 1 um the winning node was pulled to 0.75 V through the latch nfet
and set the sr latch wrongly at ff_1v62_95} 640 160 0 0 0.2 0.2 {}
T {equal inverters load both latch nodes alike
whatever state the sr latch holds} 1040 -40 0 0 0.2 0.2 {}
T {minimum nor sr latch: holds the decision while clk is low} 1040 360 0 0 0.2 0.2 {}
T {drives the logic input} 1040 560 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -110 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 40 -80 0 0 {name=p5 lab=clk}
C {devices/opin.sym} 100 -140 0 0 {name=p6 lab=dout}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 470 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 530 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 270 0 0 {name=l6 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 270 0 0 {name=l10 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 220 70 0 0 {name=l14 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l17 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 420 70 0 0 {name=l18 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 420 130 0 0 {name=l19 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l21 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l23 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l25 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l27 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l31 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l33 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l35 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l37 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 70 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l41 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 70 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 820 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M12 L=10 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 sig_type=std_logic lab=drainp}
C {devices/lab_pin.sym} 620 270 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M13 L=10 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 sig_type=std_logic lab=drainn}
C {devices/lab_pin.sym} 820 270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l53 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l55 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l57 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l58 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l61 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l63 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l65 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l66 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l69 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=stackq}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l74 sig_type=std_logic lab=stackq}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l77 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l78 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l85 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l87 sig_type=std_logic lab=stackqb}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l90 sig_type=std_logic lab=stackqb}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l91 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l93 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l94 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l97 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l98 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 650 0 0 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l103 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l106 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l108 sig_type=std_logic lab=vss}
