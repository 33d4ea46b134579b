v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=vinn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=voutp}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=voutn}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=foldp}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=foldn}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=cmctl}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=vbpc}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=vbnc}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=vbn}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MTAIL L=8 W=4 nf=1 mult=72}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {tail 36 uA at the vbp diode's density, L = 8 so the pfet currents match the sinks} 60 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -100 -250 0 0 {name=MINP L=0.25 W=10 nf=1 mult=20}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l6 lab=vinp}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l7 lab=foldn}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l8 lab=tail}
T {weak-inversion pair: gm/Id near its peak at 15 uA,
short L keeps Cgs under the input-node budget} -60 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MINN L=0.25 W=10 nf=1 mult=20}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l10 lab=vinn}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l11 lab=foldp}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l12 lab=tail}
T {matched to MINP, n-well on the source} 340 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MTOPP L=8 W=4 nf=1 mult=26}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=topp}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {output branch 13 uA, L = 8 like the tail} 660 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MCASP L=0.5 W=6 nf=1 mult=2}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 lab=topp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l19 lab=voutp}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 lab=vdd}
T {cascode, short L for swing to 1.05 V} 660 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MTOPN L=8 W=4 nf=1 mult=26}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l23 lab=topn}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l24 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MCASN L=0.5 W=6 nf=1 mult=2}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l25 lab=topn}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l27 lab=voutn}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l28 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MNCP L=1 W=8 nf=1 mult=2}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l29 lab=voutp}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l31 lab=foldp}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l32 lab=vss}
T {cascode, low gate area on the folding node} 660 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MNCN L=1 W=8 nf=1 mult=2}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l33 lab=voutn}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l35 lab=foldn}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l36 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSINKP L=12 W=3 nf=1 mult=37}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l37 lab=foldp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l40 lab=vss}
T {fixed sink about 9.2 uA, 37 fingers of the vbn diode's 3/12 unit; the count centres the
output common mode over the corners, a finger moves it 3.4 to 4.9 mV} 540 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MCMP L=6 W=1.5 nf=1 mult=21}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 lab=foldp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l42 lab=cmctl}
C {devices/lab_pin.sym} 720 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l44 lab=vss}
T {controlled sink about 21 uA, 21 fingers against the cmctl diode's 14; 1.5/6 fingers run nearer strong inversion than 3/3 ones of the same gate area, so a threshold mismatch moves their current less, and the gate area keeps the cmctl pole clear of the CM loop's unity-gain frequency} 740 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSINKN L=12 W=3 nf=1 mult=37}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l45 lab=foldn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l48 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MCMN L=6 W=1.5 nf=1 mult=21}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l49 lab=foldn}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l50 lab=cmctl}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l52 lab=vss}
