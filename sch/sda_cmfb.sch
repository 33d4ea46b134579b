v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=voutp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=voutn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vref}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=cmctl}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=vbnc}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=shift}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=mirror}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MSENSEP L=0.32 W=8 nf=1 mult=40}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=sum}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=voutp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=sourcep}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {sense, W/L = 1000 in weak inversion: low Vgs keeps the tail saturated, by about 19 mV, at the 0.55 V trough at ss_1v62_m40} 40 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MREFP L=0.32 W=8 nf=1 mult=40}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=loadp}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=vref}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=refp}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 150 -120 0 0 {name=RDEGP W=0.35 L=33}
C {devices/lab_pin.sym} 150 -150 0 1 {name=l9 lab=refp}
C {devices/lab_pin.sym} 150 -90 0 1 {name=l10 lab=sourcep}
C {devices/lab_pin.sym} 130 -120 0 0 {name=l11 lab=vss}
T {degeneration for a linear range near 0.3 V at 7 uA} 190 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MTAILSP L=12 W=3 nf=1 mult=28}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=sourcep}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=vss}
T {split tail 7 uA, 28 fingers of the vbn unit} 40 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=MTAILRP L=12 W=3 nf=1 mult=28}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l16 lab=refp}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=MSENSEN L=0.32 W=8 nf=1 mult=40}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l20 lab=sum}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l21 lab=voutn}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l22 lab=sourcen}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l23 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MREFN L=0.32 W=8 nf=1 mult=40}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l24 lab=loadn}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l25 lab=vref}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l26 lab=refn}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l27 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 850 -120 0 0 {name=RDEGN W=0.35 L=33}
C {devices/lab_pin.sym} 850 -150 0 1 {name=l28 lab=refn}
C {devices/lab_pin.sym} 850 -90 0 1 {name=l29 lab=sourcen}
C {devices/lab_pin.sym} 830 -120 0 0 {name=l30 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 700 -30 0 0 {name=MTAILSN L=12 W=3 nf=1 mult=28}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l31 lab=sourcen}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 720 0 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l34 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -30 0 0 {name=MTAILRN L=12 W=3 nf=1 mult=28}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l35 lab=refn}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l38 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 400 -550 0 0 {name=RSUM W=1.41 L=56}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l40 lab=sumdeg}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l41 lab=vdd}
T {degeneration about 0.2 V: lowers the mirror's current mismatch as far as the follower's sink leaves room on shift at ss_1v62_m40} 440 -570 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 -550 0 0 {name=RMIRROR W=1.41 L=56}
C {devices/lab_pin.sym} 600 -580 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 600 -520 0 1 {name=l43 lab=mirrordeg}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l44 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MSUM L=2 W=8 nf=1 mult=8}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l45 lab=sumdeg}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l47 lab=sum}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l48 lab=vdd}
T {mirror input, the summed 14 uA} 440 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MMIRROR L=2 W=8 nf=1 mult=8}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l49 lab=mirrordeg}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l51 lab=cmctl}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l52 lab=vdd}
T {1:1 mirror} 640 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -750 0 0 {name=MSHIFT L=0.5 W=5 nf=1 mult=4}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 -750 0 0 {name=l54 lab=sum}
C {devices/lab_pin.sym} 420 -720 0 1 {name=l55 lab=shift}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l56 lab=vss}
T {level shift: the summing node sits one lvt Vgs above the mirror gates; shift and mirror are joined one level up, where the loops bench can break this loop} 440 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 -750 0 0 {name=CSUM L=4 W=5 nf=1}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 180 -750 0 0 {name=l58 lab=sum}
C {devices/lab_pin.sym} 220 -720 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l60 lab=vss}
T {gate capacitance on the summing node, about 0.17 pF: lowers the follower loop's unity-gain frequency for phase margin} 240 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -750 0 0 {name=MSHIFTSINK L=12 W=3 nf=1 mult=40}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l61 lab=shift}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l64 lab=vss}
T {10 uA} 640 -770 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -550 0 0 {name=MDIODECASCODE L=1 W=8.5 nf=1 mult=2}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l65 lab=cmctl}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l67 lab=diodedrain}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l68 lab=vss}
T {cascode like the OTA's: the diode sees the folding-node voltage of the sinks it drives} 840 -570 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MDIODE L=6 W=1.5 nf=1 mult=14}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l69 lab=diodedrain}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l70 lab=cmctl}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l72 lab=vss}
T {diode load, the controlled sinks' 1.5/6 finger at their density} 840 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -350 0 0 {name=RLOADP W=0.35 L=80}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l74 lab=loadp}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l75 lab=vss}
T {reference-side load: its drop at 7 uA puts MREFP's drain near the summing node, so DIBL does not offset the pair} 1240 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1500 -350 0 0 {name=RLOADN W=0.35 L=80}
C {devices/lab_pin.sym} 1500 -380 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l77 lab=loadn}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l78 lab=vss}
T {a load of its own for each pair: on one shared node DC sweeps converge only by gmin stepping} 1540 -370 0 0 0.2 0.2 {}
