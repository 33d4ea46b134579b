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

C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MREF L=12 W=3 nf=1 mult=20}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l24 lab=vss}
T {5 uA reference diode of 20 fingers of 3/12, the unit of every nfet source on vbn} 240 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MPBRANCH L=12 W=3 nf=1 mult=80}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=pbranch}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=vss}
T {20 uA into the vbp diode, 80 units} 440 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPDIODE L=8 W=4 nf=1 mult=40}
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

C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MPCBRANCH L=12 W=3 nf=1 mult=8}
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

C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MNCBRANCH L=8 W=4 nf=1 mult=5}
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




C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MPCASCODE L=1 W=6.5 nf=1 mult=4}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l91 lab=vbnc}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l92 lab=pbranch}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l93 lab=vss}
T {cascode at the density of the OTA's nfet cascodes: MPBRANCH sees the folding-node voltage, not vbp, so the pfet currents do not follow the supply} 1640 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MSTART L=12 W=3 nf=1 mult=40}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l94 lab=startdrain}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l97 lab=vss}
T {start-up: 10 uA pulls vbp down while vbnc, which vbp itself biases, is still low; 2 uA took 10 us at ss_1v62_m40} 1640 -120 0 0 0.2 0.2 {}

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

T {trim reference: a replica pair's gm times a fixed 66 mV, so I_DAC follows gm1 of the OTA pair} 4300 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1100 0 0 {name=MVOLTAGE_SINK L=12 W=3 nf=1 mult=4}
C {devices/lab_pin.sym} 4320 1070 0 1 {name=l201 lab=voltage_sink_drain}
C {devices/lab_pin.sym} 4280 1100 0 0 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 4320 1130 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 4320 1100 0 1 {name=l204 lab=vss}
T {1 uA from vbn, 4 units} 4340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 900 0 0 {name=MVOLTAGE_CASCODE L=1 W=2 nf=1}
C {devices/lab_pin.sym} 4320 870 0 1 {name=l205 lab=voltage_mirror}
C {devices/lab_pin.sym} 4280 900 0 0 {name=l206 lab=vbnc}
C {devices/lab_pin.sym} 4320 930 0 1 {name=l207 lab=voltage_sink_drain}
C {devices/lab_pin.sym} 4320 900 0 1 {name=l208 lab=vss}
T {sink drain near 0.3 V at any supply} 4340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 600 0 0 {name=MVOLTAGE_DIODE L=8 W=8 nf=1}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l210 lab=voltage_mirror}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l211 lab=voltage_mirror}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l212 lab=vdd}
T {long 1:1 mirror} 4340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 600 0 0 {name=MVOLTAGE_SOURCE L=8 W=8 nf=1}
C {devices/lab_pin.sym} 4720 570 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 4680 600 0 0 {name=l214 lab=voltage_mirror}
C {devices/lab_pin.sym} 4720 630 0 1 {name=l215 lab=replica_gate}
C {devices/lab_pin.sym} 4720 600 0 1 {name=l216 lab=vdd}
T {same as its diode} 4740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 900 0 0 {name=RVOLTAGE W=0.35 L=66}
C {devices/lab_pin.sym} 4720 870 0 1 {name=l217 lab=replica_gate}
C {devices/lab_pin.sym} 4720 930 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 4700 900 0 0 {name=l219 lab=vss}
T {about 68 kOhm, 66 mV at tt; its 20 % fall from ss to ff sets most of the span's corner spread} 4760 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 450 0 0 {name=MREPLICA_TAIL L=8 W=4 nf=1 mult=5}
C {devices/lab_pin.sym} 5120 420 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 5080 450 0 0 {name=l221 lab=vbp}
C {devices/lab_pin.sym} 5120 480 0 1 {name=l222 lab=replica_source}
C {devices/lab_pin.sym} 5120 450 0 1 {name=l223 lab=vdd}
T {about 2.5 uA, OTA tail copy at L = 8} 5140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 600 0 0 {name=MREPLICA_LOW L=4 W=12 nf=1 mult=4}
C {devices/lab_pin.sym} 5120 570 0 1 {name=l224 lab=replica_source}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 5120 630 0 1 {name=l226 lab=replica_low_drain}
C {devices/lab_pin.sym} 5120 600 0 1 {name=l227 lab=replica_source}
T {n-well on its source as the OTA pair; at five times its density the span moves under 0.5 % in 5 K despite +500 ppm/K in RVOLTAGE} 5140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 600 0 0 {name=MREPLICA_HIGH L=4 W=12 nf=1 mult=4}
C {devices/lab_pin.sym} 5520 570 0 1 {name=l228 lab=replica_source}
C {devices/lab_pin.sym} 5480 600 0 0 {name=l229 lab=replica_gate}
C {devices/lab_pin.sym} 5520 630 0 1 {name=l230 lab=replica_high_drain}
C {devices/lab_pin.sym} 5520 600 0 1 {name=l231 lab=replica_source}
T {same as the low side} 5540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 900 0 0 {name=MLOAD_DIODE L=16 W=4 nf=1 mult=2}
C {devices/lab_pin.sym} 5520 870 0 1 {name=l232 lab=replica_high_drain}
C {devices/lab_pin.sym} 5480 900 0 0 {name=l233 lab=replica_high_drain}
C {devices/lab_pin.sym} 5520 930 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 5520 900 0 1 {name=l235 lab=vss}
T {lvt: replica drains 0.4 V below its source} 5540 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 900 0 0 {name=MLOAD_MIRROR L=16 W=4 nf=1 mult=2}
C {devices/lab_pin.sym} 5120 870 0 1 {name=l236 lab=replica_low_drain}
C {devices/lab_pin.sym} 5080 900 0 0 {name=l237 lab=replica_high_drain}
C {devices/lab_pin.sym} 5120 930 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 5120 900 0 1 {name=l239 lab=vss}
T {high-side current off the low side} 5140 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 1100 0 0 {name=MDIFFERENCE_DIODE L=16 W=4 nf=1 mult=2}
C {devices/lab_pin.sym} 5120 1070 0 1 {name=l240 lab=replica_low_drain}
C {devices/lab_pin.sym} 5080 1100 0 0 {name=l241 lab=replica_low_drain}
C {devices/lab_pin.sym} 5120 1130 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 5120 1100 0 1 {name=l243 lab=vss}
T {difference: gm times 66 mV, 1.2 to 1.5 uA} 5140 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 900 0 0 {name=MDACCASCODE L=1 W=2 nf=1}
C {devices/lab_pin.sym} 5920 870 0 1 {name=l244 lab=vbdac}
C {devices/lab_pin.sym} 5880 900 0 0 {name=l245 lab=vbnc}
C {devices/lab_pin.sym} 5920 930 0 1 {name=l246 lab=dac_branch_drain}
C {devices/lab_pin.sym} 5920 900 0 1 {name=l247 lab=vss}
T {branch drain near 0.3 V at any supply} 5940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5900 1100 0 0 {name=MDACBRANCH L=16 W=4 nf=1 mult=2}
C {devices/lab_pin.sym} 5920 1070 0 1 {name=l248 lab=dac_branch_drain}
C {devices/lab_pin.sym} 5880 1100 0 0 {name=l249 lab=replica_low_drain}
C {devices/lab_pin.sym} 5920 1130 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 5920 1100 0 1 {name=l251 lab=vss}
T {copy of the difference diode} 5940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 600 0 0 {name=MDACDIODE L=20 W=0.42 nf=1 mult=118}
C {devices/lab_pin.sym} 5920 570 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 5880 600 0 0 {name=l253 lab=vbdac}
C {devices/lab_pin.sym} 5920 630 0 1 {name=l254 lab=vbdac}
C {devices/lab_pin.sym} 5920 600 0 1 {name=l255 lab=vdd}
T {118 copies of the DAC unit: span 24 mV or more also with low resistors at ss; the full difference current, not half into 59 units,
so the 40 pF on vbdac settles within 20 us of en; mult keeps the unit geometry, whose corner shift depends on width} 8940 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 750 0 0 {name=MOFFDAC L=0.15 W=0.5 nf=1}
C {devices/lab_pin.sym} 5920 720 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 5880 750 0 0 {name=l257 lab=en}
C {devices/lab_pin.sym} 5920 780 0 1 {name=l258 lab=vbdac}
C {devices/lab_pin.sym} 5920 750 0 1 {name=l259 lab=vdd}
T {vbdac to its off rail} 5940 730 0 0 0.2 0.2 {}
