v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=NB}
T {core} 0 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -380 0 0 {name=MP1 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -380 0 0 {name=MP2 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -380 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 -350 0 1 {name=l7 lab=MIRROR}
C {lab_pin.sym} 220 -380 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=MP3 W=20 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} 180 -240 0 0 {name=l10 lab=CASCODE_GATE}
C {lab_pin.sym} 220 -210 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 220 -240 0 1 {name=l12 lab=MIRROR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN2 W=20 L=2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=PB}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=DEGEN}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=MN1 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 60 0 0 {name=R1 L=347.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=DEGEN}
C {lab_pin.sym} 20 90 0 1 {name=l22 lab=RES_1}
C {lab_pin.sym} 0 60 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 60 0 0 {name=R2 L=347.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 120 30 0 1 {name=l24 lab=RES_1}
C {lab_pin.sym} 120 90 0 1 {name=l25 lab=RES_2}
C {lab_pin.sym} 100 60 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 220 60 0 0 {name=R3 L=347.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=RES_2}
C {lab_pin.sym} 220 90 0 1 {name=l28 lab=RES_3}
C {lab_pin.sym} 200 60 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 60 0 0 {name=R4 L=347.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 320 30 0 1 {name=l30 lab=RES_3}
C {lab_pin.sym} 320 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 300 60 0 0 {name=l32 lab=VSS}
T {MP1 and MN1 are the unit pair, 0.5 uA at tt} 0 130 0 0 0.3 0.3 {}
T {MN2 eight units, 80 mV across R1..R4 at tt} 0 160 0 0 0.3 0.3 {}
T {R1..R4 1390 um of 2.85 um poly, 159 kohm} 0 190 0 0 0.3 0.3 {}
T {wide poly keeps the edge bias out of R} 0 220 0 0 0.3 0.3 {}
T {0.35 uA at ss_cold, 0.70 uA at ff_hot} 0 250 0 0 0.3 0.3 {}
T {mirror cascode} 500 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -380 0 0 {name=MP4 W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 480 -380 0 0 {name=l34 lab=CASCODE_MID}
C {lab_pin.sym} 520 -350 0 1 {name=l35 lab=CASCODE_MID}
C {lab_pin.sym} 520 -380 0 1 {name=l36 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -240 0 0 {name=MP5 W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l37 lab=CASCODE_MID}
C {lab_pin.sym} 480 -240 0 0 {name=l38 lab=CASCODE_GATE}
C {lab_pin.sym} 520 -210 0 1 {name=l39 lab=CASCODE_GATE}
C {lab_pin.sym} 520 -240 0 1 {name=l40 lab=CASCODE_MID}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=MN3 W=10 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l41 lab=CASCODE_GATE}
C {lab_pin.sym} 480 -100 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 520 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l44 lab=VSS}
T {MP4 and MP5 half-size copies of MP1 and MP3} 500 130 0 0 0.3 0.3 {}
T {hold MIRROR at PB so the current ignores VIN} 500 160 0 0 0.3 0.3 {}
T {near 2.3 V CASCODE_GATE sits at VSS} 500 190 0 0 0.3 0.3 {}
T {and MP2 still has 1.1 V across it} 500 220 0 0 0.3 0.3 {}
T {start-up} 900 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -380 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -410 0 1 {name=l45 lab=KICK}
C {lab_pin.sym} 900 -350 0 1 {name=l46 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -240 0 0 {name=MN4 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l47 lab=PB}
C {lab_pin.sym} 880 -240 0 0 {name=l48 lab=KICK}
C {lab_pin.sym} 920 -210 0 1 {name=l49 lab=NB}
C {lab_pin.sym} 920 -240 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=MN5 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l51 lab=KICK}
C {lab_pin.sym} 880 -100 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 920 -70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -380 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l55 lab=VIN}
C {lab_pin.sym} 1080 -380 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1120 -350 0 1 {name=l57 lab=LEAK_1}
C {lab_pin.sym} 1120 -380 0 1 {name=l58 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -380 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -410 0 1 {name=l59 lab=LEAK_1}
C {lab_pin.sym} 1240 -380 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1280 -350 0 1 {name=l61 lab=LEAK_2}
C {lab_pin.sym} 1280 -380 0 1 {name=l62 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -380 0 0 {name=MS3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 -410 0 1 {name=l63 lab=LEAK_2}
C {lab_pin.sym} 1400 -380 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1440 -350 0 1 {name=l65 lab=LEAK_3}
C {lab_pin.sym} 1440 -380 0 1 {name=l66 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -380 0 0 {name=MS4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 -410 0 1 {name=l67 lab=LEAK_3}
C {lab_pin.sym} 1560 -380 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1600 -350 0 1 {name=l69 lab=LEAK_4}
C {lab_pin.sym} 1600 -380 0 1 {name=l70 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -380 0 0 {name=MS5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1760 -410 0 1 {name=l71 lab=LEAK_4}
C {lab_pin.sym} 1720 -380 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1760 -350 0 1 {name=l73 lab=LEAK_5}
C {lab_pin.sym} 1760 -380 0 1 {name=l74 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -380 0 0 {name=MS6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l75 lab=LEAK_5}
C {lab_pin.sym} 1880 -380 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1920 -350 0 1 {name=l77 lab=LEAK_6}
C {lab_pin.sym} 1920 -380 0 1 {name=l78 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -380 0 0 {name=MS7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 -410 0 1 {name=l79 lab=LEAK_6}
C {lab_pin.sym} 2040 -380 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2080 -350 0 1 {name=l81 lab=LEAK_7}
C {lab_pin.sym} 2080 -380 0 1 {name=l82 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 -380 0 0 {name=MS8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2240 -410 0 1 {name=l83 lab=LEAK_7}
C {lab_pin.sym} 2200 -380 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2240 -350 0 1 {name=l85 lab=LEAK_8}
C {lab_pin.sym} 2240 -380 0 1 {name=l86 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -380 0 0 {name=MS9 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2400 -410 0 1 {name=l87 lab=LEAK_8}
C {lab_pin.sym} 2360 -380 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2400 -350 0 1 {name=l89 lab=LEAK_9}
C {lab_pin.sym} 2400 -380 0 1 {name=l90 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 -380 0 0 {name=MS10 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2560 -410 0 1 {name=l91 lab=LEAK_9}
C {lab_pin.sym} 2520 -380 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2560 -350 0 1 {name=l93 lab=LEAK_10}
C {lab_pin.sym} 2560 -380 0 1 {name=l94 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -380 0 0 {name=MS11 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l95 lab=LEAK_10}
C {lab_pin.sym} 2680 -380 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2720 -350 0 1 {name=l97 lab=LEAK_11}
C {lab_pin.sym} 2720 -380 0 1 {name=l98 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -380 0 0 {name=MS12 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -410 0 1 {name=l99 lab=LEAK_11}
C {lab_pin.sym} 2840 -380 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2880 -350 0 1 {name=l101 lab=LEAK_12}
C {lab_pin.sym} 2880 -380 0 1 {name=l102 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3020 -380 0 0 {name=MS13 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3040 -410 0 1 {name=l103 lab=LEAK_12}
C {lab_pin.sym} 3000 -380 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 3040 -350 0 1 {name=l105 lab=LEAK_13}
C {lab_pin.sym} 3040 -380 0 1 {name=l106 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 -380 0 0 {name=MS14 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 -410 0 1 {name=l107 lab=LEAK_13}
C {lab_pin.sym} 3160 -380 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 3200 -350 0 1 {name=l109 lab=LEAK_14}
C {lab_pin.sym} 3200 -380 0 1 {name=l110 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3340 -380 0 0 {name=MS15 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3360 -410 0 1 {name=l111 lab=LEAK_14}
C {lab_pin.sym} 3320 -380 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 3360 -350 0 1 {name=l113 lab=LEAK_15}
C {lab_pin.sym} 3360 -380 0 1 {name=l114 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -380 0 0 {name=MS16 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -410 0 1 {name=l115 lab=LEAK_15}
C {lab_pin.sym} 3480 -380 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 3520 -350 0 1 {name=l117 lab=KICK}
C {lab_pin.sym} 3520 -380 0 1 {name=l118 lab=VIN}
T {a rising VIN lifts KICK through C1 and MN4} 900 130 0 0 0.3 0.3 {}
T {feeds PB into NB, and MN5 clears KICK once NB is up} 900 160 0 0 0.3 0.3 {}
T {MS1..MS16, 320 um of channel, hold KICK up with about 0.1 uA so that} 900 190 0 0 0.3 0.3 {}
T {the core also starts without a ramp; MN5, one unit, sinks it once NB is up} 900 220 0 0 0.3 0.3 {}
