v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=vbpc}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=vbnc}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=vbn}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=vbdac}

C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MINVP L=0.15 W=1 nf=1}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=vdd}
T {enable inverter} -160 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MINVN L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} -180 70 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -220 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -180 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MSWITCH L=0.15 W=2 nf=1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=vss}
T {series switch, about 10 mV at 5 uA} 40 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MDUMP L=0.15 W=1 nf=1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l13 lab=iref}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l16 lab=vss}
T {takes iref while disabled} 40 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MOFFN L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
T {vbn to its off rail} 40 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MREF L=6 W=30 nf=10}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l24 lab=vss}
T {5 uA reference diode, 1 uA per square at L = 6 as every nfet source on vbn} 240 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MPBRANCH L=6 W=120 nf=40}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=pbranch}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=vss}
T {20 uA into the vbp diode, L = 6 for matching} 440 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPDIODE L=8 W=160 nf=40}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l32 lab=vdd}
T {vbp diode at 20 uA, L = 8 as every pfet source, for matching} 440 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MOFFP L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l36 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MPCBRANCH L=6 W=12 nf=4}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l40 lab=vss}
T {2 uA} 740 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPCDIODE L=2 W=0.6 nf=1}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l42 lab=vbpc}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l44 lab=vdd}
T {narrow diode: vbpc sits one overdrive-plus below vbp,
leaving the pfet sources about 0.25 V} 740 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MOFFPC L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l47 lab=vbpc}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l48 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MNCBRANCH L=8 W=20 nf=5}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l52 lab=vdd}
T {2.5 uA, L = 8 like the vbp diode} 1040 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNCDIODE L=3.5 W=0.42 nf=1}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l53 lab=vbnc}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l54 lab=vbnc}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l56 lab=vss}
T {narrow diode: the folding nodes sit about 0.3 V up} 1040 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MOFFNC L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l57 lab=vbnc}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l60 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MDACBRANCH L=6 W=6 nf=2}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l61 lab=vbdac}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l64 lab=vss}
T {1 uA} 1340 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MDACDIODE L=20 W=0.42 nf=1 mult=100}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l66 lab=vbdac}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l67 lab=vbdac}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l68 lab=vdd}
T {trim reference: 100 copies of the DAC unit at 1 uA, so one unit carries 10 nA and the span is 26 mV at its smallest;
mult keeps the unit geometry, whose corner shift depends on width} 1340 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MOFFDAC L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l71 lab=vbdac}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l72 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MPCASCODE L=1 W=26 nf=4}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l91 lab=vbnc}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l92 lab=pbranch}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l93 lab=vss}
T {cascode at the density of the OTA's nfet cascodes: MPBRANCH sees the folding-node voltage, not vbp, so the pfet currents do not follow the supply} 1640 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MSTART L=6 W=12 nf=4}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l94 lab=startdrain}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l97 lab=vss}
T {start-up: 2 uA pulls vbp down while vbnc, which vbp itself biases, is still low} 1640 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=MSTARTSWITCH L=0.5 W=1 nf=1}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l99 lab=startup}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l100 lab=startdrain}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l101 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MSTARTP L=8 W=0.42 nf=1}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l103 lab=vbnc}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l104 lab=startup}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l105 lab=vdd}
T {weak inverter on vbnc: the start-up path shuts once vbnc is up} 1960 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 50 0 0 {name=MSTARTN L=0.5 W=2 nf=1}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l106 lab=startup}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l107 lab=vbnc}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l109 lab=vss}
