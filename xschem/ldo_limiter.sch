v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=DSRC}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=NB}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=POFF_H}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=SENSE_H}
T {limit reference} 0 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MA3 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=AMP_MIRROR}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=AMP_MIRROR}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -700 0 0 {name=MA4 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -730 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 140 -700 0 0 {name=l6 lab=AMP_MIRROR}
C {lab_pin.sym} 180 -670 0 1 {name=l7 lab=AMP_OUT}
C {lab_pin.sym} 180 -700 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MA2 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l9 lab=AMP_MIRROR}
C {lab_pin.sym} -20 -560 0 0 {name=l10 lab=REF_TOP}
C {lab_pin.sym} 20 -530 0 1 {name=l11 lab=AMP_TAIL}
C {lab_pin.sym} 20 -560 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -560 0 0 {name=MA1 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -590 0 1 {name=l13 lab=AMP_OUT}
C {lab_pin.sym} 140 -560 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 180 -530 0 1 {name=l15 lab=AMP_TAIL}
C {lab_pin.sym} 180 -560 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -420 0 0 {name=MA5 W=2 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 -450 0 1 {name=l17 lab=AMP_TAIL}
C {lab_pin.sym} 60 -420 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 100 -390 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 100 -420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -700 0 0 {name=MR1 W=3 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -730 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 340 -700 0 0 {name=l22 lab=AMP_OUT}
C {lab_pin.sym} 380 -670 0 1 {name=l23 lab=REF_TOP}
C {lab_pin.sym} 380 -700 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -700 0 0 {name=MR2 W=3 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -730 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 500 -700 0 0 {name=l26 lab=AMP_OUT}
C {lab_pin.sym} 540 -670 0 1 {name=l27 lab=BANK_GATE}
C {lab_pin.sym} 540 -700 0 1 {name=l28 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -560 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -590 0 1 {name=l29 lab=AMP_OUT}
C {lab_pin.sym} 360 -530 0 1 {name=l30 lab=REF_TOP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -560 0 0 {name=MB0 W=1.5 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -590 0 1 {name=l31 lab=BANK_GATE}
C {lab_pin.sym} 500 -560 0 0 {name=l32 lab=BANK_GATE}
C {lab_pin.sym} 540 -530 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 540 -560 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 -400 0 0 {name=RR1 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -430 0 1 {name=l35 lab=REF_TOP}
C {lab_pin.sym} 380 -370 0 1 {name=l36 lab=REF_1}
C {lab_pin.sym} 360 -400 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 470 -400 0 0 {name=RR2 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 470 -430 0 1 {name=l38 lab=REF_1}
C {lab_pin.sym} 470 -370 0 1 {name=l39 lab=REF_2}
C {lab_pin.sym} 450 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -400 0 0 {name=RR3 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -430 0 1 {name=l41 lab=REF_2}
C {lab_pin.sym} 560 -370 0 1 {name=l42 lab=REF_3}
C {lab_pin.sym} 540 -400 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -400 0 0 {name=RR4 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 -430 0 1 {name=l44 lab=REF_3}
C {lab_pin.sym} 650 -370 0 1 {name=l45 lab=REF_4}
C {lab_pin.sym} 630 -400 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -400 0 0 {name=RR5 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -430 0 1 {name=l47 lab=REF_4}
C {lab_pin.sym} 740 -370 0 1 {name=l48 lab=REF_5}
C {lab_pin.sym} 720 -400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 830 -400 0 0 {name=RR6 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 830 -430 0 1 {name=l50 lab=REF_5}
C {lab_pin.sym} 830 -370 0 1 {name=l51 lab=REF_6}
C {lab_pin.sym} 810 -400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -400 0 0 {name=RR7 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -430 0 1 {name=l53 lab=REF_6}
C {lab_pin.sym} 920 -370 0 1 {name=l54 lab=REF_7}
C {lab_pin.sym} 900 -400 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 -400 0 0 {name=RR8 L=602.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1010 -430 0 1 {name=l56 lab=REF_7}
C {lab_pin.sym} 1010 -370 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 990 -400 0 0 {name=l58 lab=VSS}
T {the loop holds REF_TOP at VREF and MR1 carries VREF / R, 0.25 uA at tt} 0 -300 0 0 0.3 0.3 {}
T {RR1..RR8 4.82 mm of 0.35 um poly, about 4.8 Mohm} 0 -270 0 0 0.3 0.3 {}
T {CC splits the poles, 70 deg margin at a 35 to 70 kHz crossover} 0 -240 0 0 0.3 0.3 {}
T {MA1 and MA2 gates are the only load on VREF} 0 -210 0 0 0.3 0.3 {}
T {MR1 and MR2 60 um2 each for matching} 0 -180 0 0 0.3 0.3 {}
T {MB0 is one 1.5/8 finger and each bank unit is 130 of them} 0 -150 0 0 0.3 0.3 {}
T {sink bank} 1300 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -700 0 0 {name=MB1 W=1.5 L=8 nf=1 mult=100 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l59 lab=DSRC}
C {lab_pin.sym} 1280 -700 0 0 {name=l60 lab=BANK_GATE}
C {lab_pin.sym} 1320 -670 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1320 -700 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -700 0 0 {name=MB2 W=1.5 L=8 nf=1 mult=100 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -730 0 1 {name=l63 lab=DSRC}
C {lab_pin.sym} 1440 -700 0 0 {name=l64 lab=BANK_GATE}
C {lab_pin.sym} 1480 -670 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1480 -700 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -700 0 0 {name=MB3 W=1.5 L=8 nf=1 mult=130 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 -730 0 1 {name=l67 lab=BANK_SWITCHED}
C {lab_pin.sym} 1600 -700 0 0 {name=l68 lab=BANK_GATE}
C {lab_pin.sym} 1640 -670 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1640 -700 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 -700 0 0 {name=MB4 W=1.5 L=8 nf=1 mult=130 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 1 {name=l71 lab=BANK_SWITCHED}
C {lab_pin.sym} 1760 -700 0 0 {name=l72 lab=BANK_GATE}
C {lab_pin.sym} 1800 -670 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1800 -700 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 -700 0 0 {name=MB5 W=1.5 L=8 nf=1 mult=130 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 -730 0 1 {name=l75 lab=BANK_SWITCHED}
C {lab_pin.sym} 1920 -700 0 0 {name=l76 lab=BANK_GATE}
C {lab_pin.sym} 1960 -670 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1960 -700 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -700 0 0 {name=MB6 W=1.5 L=8 nf=1 mult=130 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l79 lab=BANK_SWITCHED}
C {lab_pin.sym} 2080 -700 0 0 {name=l80 lab=BANK_GATE}
C {lab_pin.sym} 2120 -670 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 -700 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -700 0 0 {name=MREL W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l83 lab=DSRC}
C {lab_pin.sym} 2280 -700 0 0 {name=l84 lab=RELEASE_H}
C {lab_pin.sym} 2320 -670 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2320 -700 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -500 0 0 {name=MS1 W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l87 lab=DSRC}
C {lab_pin.sym} 1280 -500 0 0 {name=l88 lab=ENABLE_H}
C {lab_pin.sym} 1320 -470 0 1 {name=l89 lab=BANK_SWITCHED}
C {lab_pin.sym} 1320 -500 0 1 {name=l90 lab=VSS}
T {six equal units, 32.6 uA each at tt, saturated from DSRC = 0.3 V} 1300 -370 0 0 0.3 0.3 {}
T {MB1 and MB2 always on, MB3 to MB6 reach DSRC through MS1} 1300 -340 0 0 0.3 0.3 {}
T {MREL release switch, 134 ohm at 2.06 V input, ss, -40 C} 1300 -310 0 0 0.3 0.3 {}
T {the units are switched at the drain, so the 15 pF gate line never has to be recharged} 1300 -280 0 0 0.3 0.3 {}
T {MT4 limits the pull-down of the timer node to 2 uA} 1300 -250 0 0 0.3 0.3 {}
T {so no node is emptied by a bare switch, which upsets trapezoidal integration} 1300 -220 0 0 0.3 0.3 {}
T {region sense and detectors} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MQ1 W=1 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} -20 100 0 0 {name=l92 lab=PB}
C {lab_pin.sym} 20 130 0 1 {name=l93 lab=SHORT_SENSE}
C {lab_pin.sym} 20 100 0 1 {name=l94 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MQ2 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l95 lab=SHORT_SENSE}
C {lab_pin.sym} -20 240 0 0 {name=l96 lab=VOUT}
C {lab_pin.sym} 20 270 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 100 0 0 {name=MQ3 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 70 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 140 100 0 0 {name=l100 lab=VOUT}
C {lab_pin.sym} 180 130 0 1 {name=l101 lab=HEADROOM_SENSE}
C {lab_pin.sym} 180 100 0 1 {name=l102 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 240 0 0 {name=MQ4 W=1.5 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 210 0 1 {name=l103 lab=HEADROOM_SENSE}
C {lab_pin.sym} 140 240 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 180 270 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 180 240 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 100 0 0 {name=MD1 W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 300 100 0 0 {name=l108 lab=VREF}
C {lab_pin.sym} 340 130 0 1 {name=l109 lab=VIN_SENSE}
C {lab_pin.sym} 340 100 0 1 {name=l110 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 240 0 0 {name=MD2 W=1 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l111 lab=VIN_SENSE}
C {lab_pin.sym} 300 240 0 0 {name=l112 lab=NB}
C {lab_pin.sym} 340 270 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 340 240 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 100 0 0 {name=MD3 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 460 100 0 0 {name=l116 lab=PB}
C {lab_pin.sym} 500 130 0 1 {name=l117 lab=VREF_SENSE}
C {lab_pin.sym} 500 100 0 1 {name=l118 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 240 0 0 {name=MD4 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l119 lab=VREF_SENSE}
C {lab_pin.sym} 460 240 0 0 {name=l120 lab=VREF}
C {lab_pin.sym} 500 270 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 500 240 0 1 {name=l122 lab=VSS}
T {SHORT_SENSE high below 0.79 V at tt (MQ1 about 30 nA)} 0 350 0 0 0.3 0.3 {}
T {HEADROOM_SENSE low within 0.91 V of VIN at tt (MQ4 about 30 nA)} 0 380 0 0 0.3 0.3 {}
T {VIN_SENSE high above VREF + |VTP|, 2.00 V at tt, 2.20 V at ss_cold, 1.78 V at ff_hot} 0 410 0 0 0.3 0.3 {}
T {VREF_SENSE low above 0.66 V at tt} 0 440 0 0 0.3 0.3 {}
T {pfet sources avoid L = 2 to 6 because those narrow 5 V bins} 0 470 0 0 0.3 0.3 {}
T {model a large body current at high VSD} 0 500 0 0 0.3 0.3 {}
T {starved inverters} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MI1A W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} -20 700 0 0 {name=l124 lab=PB}
C {lab_pin.sym} 20 730 0 1 {name=l125 lab=I1_P}
C {lab_pin.sym} 20 700 0 1 {name=l126 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 840 0 0 {name=MI1B W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l127 lab=I1_P}
C {lab_pin.sym} -20 840 0 0 {name=l128 lab=SHORT_SENSE}
C {lab_pin.sym} 20 870 0 1 {name=l129 lab=SHORT_B}
C {lab_pin.sym} 20 840 0 1 {name=l130 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 980 0 0 {name=MI1C W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l131 lab=SHORT_B}
C {lab_pin.sym} -20 980 0 0 {name=l132 lab=SHORT_SENSE}
C {lab_pin.sym} 20 1010 0 1 {name=l133 lab=I1_N}
C {lab_pin.sym} 20 980 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1120 0 0 {name=MI1D W=1.5 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l135 lab=I1_N}
C {lab_pin.sym} -20 1120 0 0 {name=l136 lab=NB}
C {lab_pin.sym} 20 1150 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 700 0 0 {name=MI2A W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 670 0 1 {name=l139 lab=VIN}
C {lab_pin.sym} 140 700 0 0 {name=l140 lab=PB}
C {lab_pin.sym} 180 730 0 1 {name=l141 lab=I2_P}
C {lab_pin.sym} 180 700 0 1 {name=l142 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 840 0 0 {name=MI2B W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 810 0 1 {name=l143 lab=I2_P}
C {lab_pin.sym} 140 840 0 0 {name=l144 lab=HEADROOM_SENSE}
C {lab_pin.sym} 180 870 0 1 {name=l145 lab=RELEASE_PRE}
C {lab_pin.sym} 180 840 0 1 {name=l146 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 980 0 0 {name=MI2C W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 950 0 1 {name=l147 lab=RELEASE_PRE}
C {lab_pin.sym} 140 980 0 0 {name=l148 lab=HEADROOM_SENSE}
C {lab_pin.sym} 180 1010 0 1 {name=l149 lab=I2_N}
C {lab_pin.sym} 180 980 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1120 0 0 {name=MI2D W=1.5 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1090 0 1 {name=l151 lab=I2_N}
C {lab_pin.sym} 140 1120 0 0 {name=l152 lab=NB}
C {lab_pin.sym} 180 1150 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 180 1120 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 700 0 0 {name=MI3A W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l155 lab=VIN}
C {lab_pin.sym} 300 700 0 0 {name=l156 lab=PB}
C {lab_pin.sym} 340 730 0 1 {name=l157 lab=I3_P}
C {lab_pin.sym} 340 700 0 1 {name=l158 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 840 0 0 {name=MI3B W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 810 0 1 {name=l159 lab=I3_P}
C {lab_pin.sym} 300 840 0 0 {name=l160 lab=VIN_SENSE}
C {lab_pin.sym} 340 870 0 1 {name=l161 lab=VIN_LOW_H}
C {lab_pin.sym} 340 840 0 1 {name=l162 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 980 0 0 {name=MI3C W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 950 0 1 {name=l163 lab=VIN_LOW_H}
C {lab_pin.sym} 300 980 0 0 {name=l164 lab=VIN_SENSE}
C {lab_pin.sym} 340 1010 0 1 {name=l165 lab=I3_N}
C {lab_pin.sym} 340 980 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1120 0 0 {name=MI3D W=1.5 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1090 0 1 {name=l167 lab=I3_N}
C {lab_pin.sym} 300 1120 0 0 {name=l168 lab=NB}
C {lab_pin.sym} 340 1150 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 340 1120 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 700 0 0 {name=MI4A W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l171 lab=VIN}
C {lab_pin.sym} 460 700 0 0 {name=l172 lab=PB}
C {lab_pin.sym} 500 730 0 1 {name=l173 lab=I4_P}
C {lab_pin.sym} 500 700 0 1 {name=l174 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 840 0 0 {name=MI4B W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l175 lab=I4_P}
C {lab_pin.sym} 460 840 0 0 {name=l176 lab=VREF_SENSE}
C {lab_pin.sym} 500 870 0 1 {name=l177 lab=VREF_OK_H}
C {lab_pin.sym} 500 840 0 1 {name=l178 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 980 0 0 {name=MI4C W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l179 lab=VREF_OK_H}
C {lab_pin.sym} 460 980 0 0 {name=l180 lab=VREF_SENSE}
C {lab_pin.sym} 500 1010 0 1 {name=l181 lab=I4_N}
C {lab_pin.sym} 500 980 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 1120 0 0 {name=MI4D W=1.5 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l183 lab=I4_N}
C {lab_pin.sym} 460 1120 0 0 {name=l184 lab=NB}
C {lab_pin.sym} 500 1150 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 500 1120 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 700 0 0 {name=MI5A W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l187 lab=VIN}
C {lab_pin.sym} 620 700 0 0 {name=l188 lab=PB}
C {lab_pin.sym} 660 730 0 1 {name=l189 lab=I5_P}
C {lab_pin.sym} 660 700 0 1 {name=l190 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 840 0 0 {name=MI5B W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l191 lab=I5_P}
C {lab_pin.sym} 620 840 0 0 {name=l192 lab=TIMER}
C {lab_pin.sym} 660 870 0 1 {name=l193 lab=COUNTING_H}
C {lab_pin.sym} 660 840 0 1 {name=l194 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 980 0 0 {name=MI5C W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 950 0 1 {name=l195 lab=COUNTING_H}
C {lab_pin.sym} 620 980 0 0 {name=l196 lab=TIMER}
C {lab_pin.sym} 660 1010 0 1 {name=l197 lab=I5_N}
C {lab_pin.sym} 660 980 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1120 0 0 {name=MI5D W=2 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1090 0 1 {name=l199 lab=I5_N}
C {lab_pin.sym} 620 1120 0 0 {name=l200 lab=NB}
C {lab_pin.sym} 660 1150 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 660 1120 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=MI6A W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l203 lab=VIN}
C {lab_pin.sym} 780 700 0 0 {name=l204 lab=PB}
C {lab_pin.sym} 820 730 0 1 {name=l205 lab=I6_P}
C {lab_pin.sym} 820 700 0 1 {name=l206 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 840 0 0 {name=MI6B W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l207 lab=I6_P}
C {lab_pin.sym} 780 840 0 0 {name=l208 lab=REARM}
C {lab_pin.sym} 820 870 0 1 {name=l209 lab=REARM_B}
C {lab_pin.sym} 820 840 0 1 {name=l210 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 980 0 0 {name=MI6C W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l211 lab=REARM_B}
C {lab_pin.sym} 780 980 0 0 {name=l212 lab=REARM}
C {lab_pin.sym} 820 1010 0 1 {name=l213 lab=I6_N}
C {lab_pin.sym} 820 980 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1120 0 0 {name=MI6D W=2 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l215 lab=I6_N}
C {lab_pin.sym} 780 1120 0 0 {name=l216 lab=NB}
C {lab_pin.sym} 820 1150 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 820 1120 0 1 {name=l218 lab=VSS}
T {PB and NB cap each one at a few tens of nA while its input sits mid-rail} 0 1230 0 0 0.3 0.3 {}
T {I5 and I6 have the weaker pull-up, so they trip near VTN} 0 1260 0 0 0.3 0.3 {}
T {blanking timer and bank selection} 1300 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 100 0 0 {name=MG1P1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l219 lab=VIN}
C {lab_pin.sym} 1280 100 0 0 {name=l220 lab=POFF_H}
C {lab_pin.sym} 1320 130 0 1 {name=l221 lab=G1_1}
C {lab_pin.sym} 1320 100 0 1 {name=l222 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 240 0 0 {name=MG1N1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l223 lab=MODE_B}
C {lab_pin.sym} 1280 240 0 0 {name=l224 lab=POFF_H}
C {lab_pin.sym} 1320 270 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1320 240 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 100 0 0 {name=MG1P2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l227 lab=G1_1}
C {lab_pin.sym} 1440 100 0 0 {name=l228 lab=SENSE_H}
C {lab_pin.sym} 1480 130 0 1 {name=l229 lab=MODE_B}
C {lab_pin.sym} 1480 100 0 1 {name=l230 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 240 0 0 {name=MG1N2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 210 0 1 {name=l231 lab=MODE_B}
C {lab_pin.sym} 1440 240 0 0 {name=l232 lab=SENSE_H}
C {lab_pin.sym} 1480 270 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1480 240 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 100 0 0 {name=MG2P W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 70 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 1600 100 0 0 {name=l236 lab=VIN_LOW_H}
C {lab_pin.sym} 1640 130 0 1 {name=l237 lab=VIN_OK_H}
C {lab_pin.sym} 1640 100 0 1 {name=l238 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 240 0 0 {name=MG2N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 210 0 1 {name=l239 lab=VIN_OK_H}
C {lab_pin.sym} 1600 240 0 0 {name=l240 lab=VIN_LOW_H}
C {lab_pin.sym} 1640 270 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1640 240 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 100 0 0 {name=MG3P1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l243 lab=VIN}
C {lab_pin.sym} 1760 100 0 0 {name=l244 lab=VIN_OK_H}
C {lab_pin.sym} 1800 130 0 1 {name=l245 lab=RESET_H}
C {lab_pin.sym} 1800 100 0 1 {name=l246 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 240 0 0 {name=MG3N1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 1 {name=l247 lab=RESET_H}
C {lab_pin.sym} 1760 240 0 0 {name=l248 lab=VIN_OK_H}
C {lab_pin.sym} 1800 270 0 1 {name=l249 lab=G3_1}
C {lab_pin.sym} 1800 240 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 100 0 0 {name=MG3P2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 70 0 1 {name=l251 lab=VIN}
C {lab_pin.sym} 1920 100 0 0 {name=l252 lab=VREF_OK_H}
C {lab_pin.sym} 1960 130 0 1 {name=l253 lab=RESET_H}
C {lab_pin.sym} 1960 100 0 1 {name=l254 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 240 0 0 {name=MG3N2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 210 0 1 {name=l255 lab=G3_1}
C {lab_pin.sym} 1920 240 0 0 {name=l256 lab=VREF_OK_H}
C {lab_pin.sym} 1960 270 0 1 {name=l257 lab=G3_2}
C {lab_pin.sym} 1960 240 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 100 0 0 {name=MG3P3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l259 lab=VIN}
C {lab_pin.sym} 2080 100 0 0 {name=l260 lab=MODE_B}
C {lab_pin.sym} 2120 130 0 1 {name=l261 lab=RESET_H}
C {lab_pin.sym} 2120 100 0 1 {name=l262 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 240 0 0 {name=MG3N3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l263 lab=G3_2}
C {lab_pin.sym} 2080 240 0 0 {name=l264 lab=MODE_B}
C {lab_pin.sym} 2120 270 0 1 {name=l265 lab=G3_3}
C {lab_pin.sym} 2120 240 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 100 0 0 {name=MG3P4 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 70 0 1 {name=l267 lab=VIN}
C {lab_pin.sym} 2240 100 0 0 {name=l268 lab=REARM_B}
C {lab_pin.sym} 2280 130 0 1 {name=l269 lab=RESET_H}
C {lab_pin.sym} 2280 100 0 1 {name=l270 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 240 0 0 {name=MG3N4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 210 0 1 {name=l271 lab=G3_3}
C {lab_pin.sym} 2240 240 0 0 {name=l272 lab=REARM_B}
C {lab_pin.sym} 2280 270 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 2280 240 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 100 0 0 {name=MT1 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2480 70 0 1 {name=l275 lab=VIN}
C {lab_pin.sym} 2440 100 0 0 {name=l276 lab=PB}
C {lab_pin.sym} 2480 130 0 1 {name=l277 lab=TIMER_SOURCE}
C {lab_pin.sym} 2480 100 0 1 {name=l278 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2460 240 0 0 {name=MT2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2480 210 0 1 {name=l279 lab=TIMER_SOURCE}
C {lab_pin.sym} 2440 240 0 0 {name=l280 lab=RESET_H}
C {lab_pin.sym} 2480 270 0 1 {name=l281 lab=TIMER}
C {lab_pin.sym} 2480 240 0 1 {name=l282 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 240 0 0 {name=MT3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2640 210 0 1 {name=l283 lab=TIMER}
C {lab_pin.sym} 2600 240 0 0 {name=l284 lab=RESET_H}
C {lab_pin.sym} 2640 270 0 1 {name=l285 lab=TIMER_SINK}
C {lab_pin.sym} 2640 240 0 1 {name=l286 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 380 0 0 {name=MT4 W=20 L=2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2640 350 0 1 {name=l287 lab=TIMER_SINK}
C {lab_pin.sym} 2600 380 0 0 {name=l288 lab=NB}
C {lab_pin.sym} 2640 410 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 2640 380 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 240 0 0 {name=CT model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 2780 210 0 1 {name=l291 lab=TIMER}
C {lab_pin.sym} 2780 270 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 500 0 0 {name=MG4P1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l293 lab=VIN}
C {lab_pin.sym} 1280 500 0 0 {name=l294 lab=COUNTING_H}
C {lab_pin.sym} 1320 530 0 1 {name=l295 lab=BLANK_B}
C {lab_pin.sym} 1320 500 0 1 {name=l296 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 640 0 0 {name=MG4N1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l297 lab=BLANK_B}
C {lab_pin.sym} 1280 640 0 0 {name=l298 lab=COUNTING_H}
C {lab_pin.sym} 1320 670 0 1 {name=l299 lab=G4_1}
C {lab_pin.sym} 1320 640 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 500 0 0 {name=MG4P2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 470 0 1 {name=l301 lab=VIN}
C {lab_pin.sym} 1440 500 0 0 {name=l302 lab=MODE_B}
C {lab_pin.sym} 1480 530 0 1 {name=l303 lab=BLANK_B}
C {lab_pin.sym} 1480 500 0 1 {name=l304 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 640 0 0 {name=MG4N2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 610 0 1 {name=l305 lab=G4_1}
C {lab_pin.sym} 1440 640 0 0 {name=l306 lab=MODE_B}
C {lab_pin.sym} 1480 670 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1480 640 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 500 0 0 {name=MG5P W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 470 0 1 {name=l309 lab=VIN}
C {lab_pin.sym} 1600 500 0 0 {name=l310 lab=SHORT_B}
C {lab_pin.sym} 1640 530 0 1 {name=l311 lab=SHORT_H}
C {lab_pin.sym} 1640 500 0 1 {name=l312 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 640 0 0 {name=MG5N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 610 0 1 {name=l313 lab=SHORT_H}
C {lab_pin.sym} 1600 640 0 0 {name=l314 lab=SHORT_B}
C {lab_pin.sym} 1640 670 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1640 640 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 500 0 0 {name=MG6P1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l317 lab=VIN}
C {lab_pin.sym} 1760 500 0 0 {name=l318 lab=SHORT_H}
C {lab_pin.sym} 1800 530 0 1 {name=l319 lab=ENABLE_H}
C {lab_pin.sym} 1800 500 0 1 {name=l320 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 640 0 0 {name=MG6N1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 610 0 1 {name=l321 lab=ENABLE_H}
C {lab_pin.sym} 1760 640 0 0 {name=l322 lab=SHORT_H}
C {lab_pin.sym} 1800 670 0 1 {name=l323 lab=G6_1}
C {lab_pin.sym} 1800 640 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 500 0 0 {name=MG6P2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 470 0 1 {name=l325 lab=VIN}
C {lab_pin.sym} 1920 500 0 0 {name=l326 lab=BLANK_B}
C {lab_pin.sym} 1960 530 0 1 {name=l327 lab=ENABLE_H}
C {lab_pin.sym} 1960 500 0 1 {name=l328 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 640 0 0 {name=MG6N2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 610 0 1 {name=l329 lab=G6_1}
C {lab_pin.sym} 1920 640 0 0 {name=l330 lab=BLANK_B}
C {lab_pin.sym} 1960 670 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1960 640 0 1 {name=l332 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 500 0 0 {name=MG8P W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 470 0 1 {name=l333 lab=VIN}
C {lab_pin.sym} 2240 500 0 0 {name=l334 lab=RELEASE_PRE}
C {lab_pin.sym} 2280 530 0 1 {name=l335 lab=RELEASE_B}
C {lab_pin.sym} 2280 500 0 1 {name=l336 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 640 0 0 {name=MG8N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 610 0 1 {name=l337 lab=RELEASE_B}
C {lab_pin.sym} 2240 640 0 0 {name=l338 lab=RELEASE_PRE}
C {lab_pin.sym} 2280 670 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2280 640 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 500 0 0 {name=MG9P W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 470 0 1 {name=l341 lab=VIN}
C {lab_pin.sym} 2400 500 0 0 {name=l342 lab=RELEASE_B}
C {lab_pin.sym} 2440 530 0 1 {name=l343 lab=RELEASE_H}
C {lab_pin.sym} 2440 500 0 1 {name=l344 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 640 0 0 {name=MG9N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 610 0 1 {name=l345 lab=RELEASE_H}
C {lab_pin.sym} 2400 640 0 0 {name=l346 lab=RELEASE_B}
C {lab_pin.sym} 2440 670 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2440 640 0 1 {name=l348 lab=VSS}
T {MT1 charges CT with about 12 nA and I5 trips near VTN, 0.27 ms at tt} 1300 750 0 0 0.3 0.3 {}
T {RESET_H empties CT through the 2 uA sink MT4 and opens MT2, so nothing flows while held} 1300 780 0 0 0.3 0.3 {}
T {POFF_H and SENSE_H hold the timer but do not blank} 1300 810 0 0 0.3 0.3 {}
T {repeat blanking while shorted} 1300 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1000 0 0 {name=MG10P W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l349 lab=VIN}
C {lab_pin.sym} 1280 1000 0 0 {name=l350 lab=COUNTING_H}
C {lab_pin.sym} 1320 1030 0 1 {name=l351 lab=EXPIRED_H}
C {lab_pin.sym} 1320 1000 0 1 {name=l352 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1140 0 0 {name=MG10N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1110 0 1 {name=l353 lab=EXPIRED_H}
C {lab_pin.sym} 1280 1140 0 0 {name=l354 lab=COUNTING_H}
C {lab_pin.sym} 1320 1170 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 1320 1140 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1000 0 0 {name=MG11P1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 970 0 1 {name=l357 lab=VIN}
C {lab_pin.sym} 1440 1000 0 0 {name=l358 lab=SHORT_H}
C {lab_pin.sym} 1480 1030 0 1 {name=l359 lab=ARM_B}
C {lab_pin.sym} 1480 1000 0 1 {name=l360 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1140 0 0 {name=MG11N1 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 1110 0 1 {name=l361 lab=ARM_B}
C {lab_pin.sym} 1440 1140 0 0 {name=l362 lab=SHORT_H}
C {lab_pin.sym} 1480 1170 0 1 {name=l363 lab=G11_1}
C {lab_pin.sym} 1480 1140 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 1000 0 0 {name=MG11P2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 970 0 1 {name=l365 lab=VIN}
C {lab_pin.sym} 1600 1000 0 0 {name=l366 lab=EXPIRED_H}
C {lab_pin.sym} 1640 1030 0 1 {name=l367 lab=ARM_B}
C {lab_pin.sym} 1640 1000 0 1 {name=l368 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 1140 0 0 {name=MG11N2 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 1110 0 1 {name=l369 lab=G11_1}
C {lab_pin.sym} 1600 1140 0 0 {name=l370 lab=EXPIRED_H}
C {lab_pin.sym} 1640 1170 0 1 {name=l371 lab=G11_2}
C {lab_pin.sym} 1640 1140 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 1000 0 0 {name=MG11P3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l373 lab=VIN}
C {lab_pin.sym} 1760 1000 0 0 {name=l374 lab=MODE_B}
C {lab_pin.sym} 1800 1030 0 1 {name=l375 lab=ARM_B}
C {lab_pin.sym} 1800 1000 0 1 {name=l376 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 1140 0 0 {name=MG11N3 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 1110 0 1 {name=l377 lab=G11_2}
C {lab_pin.sym} 1760 1140 0 0 {name=l378 lab=MODE_B}
C {lab_pin.sym} 1800 1170 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 1800 1140 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 1000 0 0 {name=MW3 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 970 0 1 {name=l381 lab=VIN}
C {lab_pin.sym} 1920 1000 0 0 {name=l382 lab=PB}
C {lab_pin.sym} 1960 1030 0 1 {name=l383 lab=REARM_1}
C {lab_pin.sym} 1960 1000 0 1 {name=l384 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1000 0 0 {name=MW4 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l385 lab=REARM_1}
C {lab_pin.sym} 2080 1000 0 0 {name=l386 lab=PB}
C {lab_pin.sym} 2120 1030 0 1 {name=l387 lab=REARM_2}
C {lab_pin.sym} 2120 1000 0 1 {name=l388 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 1000 0 0 {name=MW5 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 970 0 1 {name=l389 lab=REARM_2}
C {lab_pin.sym} 2240 1000 0 0 {name=l390 lab=PB}
C {lab_pin.sym} 2280 1030 0 1 {name=l391 lab=REARM_SOURCE}
C {lab_pin.sym} 2280 1000 0 1 {name=l392 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 1000 0 0 {name=MW1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 970 0 1 {name=l393 lab=REARM_SOURCE}
C {lab_pin.sym} 2400 1000 0 0 {name=l394 lab=ARM_B}
C {lab_pin.sym} 2440 1030 0 1 {name=l395 lab=REARM}
C {lab_pin.sym} 2440 1000 0 1 {name=l396 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1140 0 0 {name=MW2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 1110 0 1 {name=l397 lab=REARM}
C {lab_pin.sym} 2400 1140 0 0 {name=l398 lab=ARM_B}
C {lab_pin.sym} 2440 1170 0 1 {name=l399 lab=REARM_SINK}
C {lab_pin.sym} 2440 1140 0 1 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1280 0 0 {name=MW6 W=20 L=2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 1250 0 1 {name=l401 lab=REARM_SINK}
C {lab_pin.sym} 2400 1280 0 0 {name=l402 lab=NB}
C {lab_pin.sym} 2440 1310 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 2440 1280 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1140 0 0 {name=CR model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 2580 1110 0 1 {name=l405 lab=REARM}
C {lab_pin.sym} 2580 1170 0 1 {name=l406 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 1000 0 0 {name=MW7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 970 0 1 {name=l407 lab=VIN}
C {lab_pin.sym} 2720 1000 0 0 {name=l408 lab=REARM_B}
C {lab_pin.sym} 2760 1030 0 1 {name=l409 lab=REARM_LATCH}
C {lab_pin.sym} 2760 1000 0 1 {name=l410 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 1140 0 0 {name=MW8 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1110 0 1 {name=l411 lab=REARM_LATCH}
C {lab_pin.sym} 2720 1140 0 0 {name=l412 lab=ARM_B}
C {lab_pin.sym} 2760 1170 0 1 {name=l413 lab=REARM}
C {lab_pin.sym} 2760 1140 0 1 {name=l414 lab=VIN}
T {MW3 to MW5 in series charge CR with a third of the timer current once blanking has ended} 1300 1520 0 0 0.3 0.3 {}
T {and I6 trips near VTN as I5 does, so the period tracks the blanking time (about 13 times)} 1300 1550 0 0 0.3 0.3 {}
T {MW7 and MW8 latch REARM high until the restart clears ARM_B, so CT empties fully} 1300 1580 0 0 0.3 0.3 {}
