v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=GATE}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=PG}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=DSRC}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=PB}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 -290 0 0 {name=p8 lab=POFF_H}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=SENSE_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M1 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=SRCMID}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M2 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=SRCMID}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -150 0 0 {name=R1 L=1400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 0 -120 0 0 {name=l10 lab=DG}
C {lab_pin.sym} -20 -150 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -150 0 0 {name=C1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l12 lab=GATE}
C {lab_pin.sym} 100 -120 0 0 {name=l13 lab=DG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=DG}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=SNKMID}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M4 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=SNKMID}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M5 W=60 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 280 -100 0 0 {name=l23 lab=DG}
C {lab_pin.sym} 320 -70 0 0 {name=l24 lab=DS}
C {lab_pin.sym} 320 -100 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 50 0 0 {name=R2 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 20 0 0 {name=l26 lab=DS}
C {lab_pin.sym} 320 80 0 0 {name=l27 lab=DSRC}
C {lab_pin.sym} 300 50 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 580 -400 0 0 {name=l32 lab=POFF_H}
C {lab_pin.sym} 620 -370 0 0 {name=l33 lab=NORMID}
C {lab_pin.sym} 620 -400 0 0 {name=l34 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l35 lab=NORMID}
C {lab_pin.sym} 580 -300 0 0 {name=l36 lab=SENSE_H}
C {lab_pin.sym} 620 -270 0 0 {name=l37 lab=OFF_B}
C {lab_pin.sym} 620 -300 0 0 {name=l38 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l39 lab=OFF_B}
C {lab_pin.sym} 580 -200 0 0 {name=l40 lab=POFF_H}
C {lab_pin.sym} 620 -170 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l43 lab=OFF_B}
C {lab_pin.sym} 680 -200 0 0 {name=l44 lab=SENSE_H}
C {lab_pin.sym} 720 -170 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 880 -300 0 0 {name=l48 lab=OFF_B}
C {lab_pin.sym} 920 -270 0 0 {name=l49 lab=OFF}
C {lab_pin.sym} 920 -300 0 0 {name=l50 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=M11 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l51 lab=OFF}
C {lab_pin.sym} 880 -200 0 0 {name=l52 lab=OFF_B}
C {lab_pin.sym} 920 -170 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=OFF_B}
C {lab_pin.sym} 620 30 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 620 0 0 0 {name=l58 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l59 lab=DG}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=OFF}
C {lab_pin.sym} 820 30 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l63 lab=GATE}
C {lab_pin.sym} 280 200 0 0 {name=l64 lab=DSRC}
C {lab_pin.sym} 320 230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l66 lab=VSS}
T {level shift: two bias units in series above and below, 0.25 uA} -60 -520 0 0 0.25 0.25 {}
T {source and sink are built alike, so the amplifier carries no DC current} -60 -495 0 0 0.25 0.25 {}
T {R_ls 1.4 Mohm, about 0.35 V at tt and PTAT, so the driver is off at the amplifier floor at ff_hot} -60 -220 0 0 0.25 0.25 {}
T {C_ls 4.6 pF puts the R_ls pole and zero near 25 kHz, a decade under the 20 mA crossover} 140 -150 0 0 0.25 0.25 {}
T {driver 60/1: 83 uA at 20 mA load with N = 240, wide so PG still falls to 0.8 V at dropout at ss_hot} 260 -180 0 0 0.25 0.25 {}
T {R_s 2 kohm holds N gm near 50 mS at 20 mA} 360 40 0 0 0.25 0.25 {}
T {M14 sinks GATE once DSRC rises under the limit, so the amplifier does not wind up} 260 280 0 0 0.25 0.25 {}
T {pass off in PASS_OFF and LSENSE: PG to VIN, driver gate to VSS} 580 -90 0 0 0.25 0.25 {}
