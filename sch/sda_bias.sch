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

C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MREF L=3 W=15 nf=5}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l24 lab=vss}
T {5 uA reference diode, 1/3 uA/um at L = 3 as every nfet source} 240 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MPBRANCH L=3 W=30 nf=10}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=vss}
T {10 uA into the vbp diode} 440 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPDIODE L=1 W=10 nf=2}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l32 lab=vdd}
T {vbp diode, 1 uA/um at L = 1 as every pfet source} 440 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MOFFP L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l36 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MPCBRANCH L=3 W=6 nf=2}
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

C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MNCBRANCH L=1 W=2 nf=1}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l52 lab=vdd}
T {2 uA} 1040 -420 0 0 0.2 0.2 {}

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

T {trim reference: a replica pair's gm times a fixed 66 mV, so I_DAC follows gm1 of the OTA pair} 1300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MVOLTAGE_SINK L=3 W=3 nf=1}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l73 lab=voltage_sink_drain}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l76 lab=vss}
T {1 uA from iref, 1/3 uA/um at L = 3 as every nfet source} 1340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MVOLTAGE_CASCODE L=1 W=2 nf=1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l77 lab=voltage_mirror}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l78 lab=vbnc}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l79 lab=voltage_sink_drain}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l80 lab=vss}
T {sink drain near 0.3 V at any supply} 1340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MVOLTAGE_DIODE L=8 W=8 nf=1}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l82 lab=voltage_mirror}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l83 lab=voltage_mirror}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l84 lab=vdd}
T {long 1:1 mirror} 1340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MVOLTAGE_SOURCE L=8 W=8 nf=1}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l86 lab=voltage_mirror}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l87 lab=replica_gate}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l88 lab=vdd}
T {same as its diode} 1740 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1720 -100 0 0 {name=RVOLTAGE W=0.35 L=66}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l89 lab=replica_gate}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l91 lab=vss}
T {about 68 kOhm, 66 mV at tt; its 20 % fall from ss to ff sets most of the span's corner spread} 1760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -550 0 0 {name=MREPLICA_TAIL L=1 W=2 nf=1}
C {devices/lab_pin.sym} 2120 -580 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l94 lab=replica_source}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l95 lab=vdd}
T {about 2.5 uA, OTA tail copy at L = 1} 2140 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MREPLICA_LOW L=4 W=48 nf=4}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l96 lab=replica_source}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l98 lab=replica_low_drain}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l99 lab=replica_source}
T {n-well on its source as the OTA pair; at five times its density the span moves under 0.5 % in 5 K despite +500 ppm/K in RVOLTAGE} 2140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=MREPLICA_HIGH L=4 W=48 nf=4}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l100 lab=replica_source}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l101 lab=replica_gate}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l102 lab=replica_high_drain}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l103 lab=replica_source}
T {same as the low side} 2540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -100 0 0 {name=MLOAD_DIODE L=16 W=8 nf=2}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l104 lab=replica_high_drain}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l105 lab=replica_high_drain}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l107 lab=vss}
T {lvt: replica drains 0.4 V below its source} 2540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=MLOAD_MIRROR L=16 W=8 nf=2}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l108 lab=replica_low_drain}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l109 lab=replica_high_drain}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l111 lab=vss}
T {high-side current off the low side} 2140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MDIFFERENCE_DIODE L=16 W=8 nf=2}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l112 lab=replica_low_drain}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l113 lab=replica_low_drain}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l115 lab=vss}
T {difference: gm times 66 mV, 1.2 to 1.5 uA} 2140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MDACCASCODE L=1 W=2 nf=1}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l116 lab=vbdac}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l117 lab=vbnc}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l118 lab=dac_branch_drain}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l119 lab=vss}
T {branch drain near 0.3 V at any supply} 2940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 100 0 0 {name=MDACBRANCH L=16 W=8 nf=2}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l120 lab=dac_branch_drain}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l121 lab=replica_low_drain}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l123 lab=vss}
T {copy of the difference diode} 2940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MDACDIODE L=20 W=0.42 nf=1 mult=146}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l125 lab=vbdac}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l126 lab=vbdac}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l127 lab=vdd}
T {146 copies of the DAC unit: span 25.2 to 27.4 mV over the corners; the full difference current, not half into 73 units,
so the 40 pF on vbdac settles within 20 us of en; mult keeps the unit geometry, whose corner shift depends on width} 2940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -250 0 0 {name=MOFFDAC L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l129 lab=en}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l130 lab=vbdac}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l131 lab=vdd}
T {vbdac to its off rail} 2940 -270 0 0 0.2 0.2 {}
