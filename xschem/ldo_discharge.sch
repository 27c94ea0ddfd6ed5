v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=FB}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=NB}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=OFF_H}
T {offset reference} 0 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MA3 W=1 L=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=AMP_MIRROR}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=AMP_MIRROR}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -700 0 0 {name=MA4 W=1 L=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -730 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 140 -700 0 0 {name=l6 lab=AMP_OUT}
C {lab_pin.sym} 180 -670 0 1 {name=l7 lab=AMP_OUT}
C {lab_pin.sym} 180 -700 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MA2 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l9 lab=AMP_MIRROR}
C {lab_pin.sym} -20 -560 0 0 {name=l10 lab=REF_TOP}
C {lab_pin.sym} 20 -530 0 1 {name=l11 lab=AMP_TAIL}
C {lab_pin.sym} 20 -560 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -560 0 0 {name=MA1 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -590 0 1 {name=l13 lab=AMP_OUT}
C {lab_pin.sym} 140 -560 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 180 -530 0 1 {name=l15 lab=AMP_TAIL}
C {lab_pin.sym} 180 -560 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -420 0 0 {name=MA5 W=2 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 -450 0 1 {name=l17 lab=AMP_TAIL}
C {lab_pin.sym} 60 -420 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 100 -390 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 100 -420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -700 0 0 {name=MR1 W=2 L=20 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -730 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 340 -700 0 0 {name=l22 lab=AMP_OUT}
C {lab_pin.sym} 380 -670 0 1 {name=l23 lab=REF_TOP}
C {lab_pin.sym} 380 -700 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -700 0 0 {name=MR2 W=2 L=20 nf=1 mult=5 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -730 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 500 -700 0 0 {name=l26 lab=AMP_OUT}
C {lab_pin.sym} 540 -670 0 1 {name=l27 lab=TAIL_GATE}
C {lab_pin.sym} 540 -700 0 1 {name=l28 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -560 0 0 {name=MTD1 W=3 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -590 0 1 {name=l29 lab=TAIL_GATE}
C {lab_pin.sym} 500 -560 0 0 {name=l30 lab=TAIL_GATE}
C {lab_pin.sym} 540 -530 0 1 {name=l31 lab=TD_1}
C {lab_pin.sym} 540 -560 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -420 0 0 {name=MTD2 W=3 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -450 0 1 {name=l33 lab=TD_1}
C {lab_pin.sym} 500 -420 0 0 {name=l34 lab=TAIL_GATE}
C {lab_pin.sym} 540 -390 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 -420 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -700 0 0 {name=RR1 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -730 0 1 {name=l37 lab=REF_TOP}
C {lab_pin.sym} 700 -670 0 1 {name=l38 lab=REF_1}
C {lab_pin.sym} 680 -700 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -700 0 0 {name=RR2 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -730 0 1 {name=l40 lab=REF_1}
C {lab_pin.sym} 760 -670 0 1 {name=l41 lab=REF_2}
C {lab_pin.sym} 740 -700 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -700 0 0 {name=RR3 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -730 0 1 {name=l43 lab=REF_2}
C {lab_pin.sym} 820 -670 0 1 {name=l44 lab=REF_3}
C {lab_pin.sym} 800 -700 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -700 0 0 {name=RR4 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -730 0 1 {name=l46 lab=REF_3}
C {lab_pin.sym} 880 -670 0 1 {name=l47 lab=REF_4}
C {lab_pin.sym} 860 -700 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -700 0 0 {name=RR5 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -730 0 1 {name=l49 lab=REF_4}
C {lab_pin.sym} 940 -670 0 1 {name=l50 lab=REF_5}
C {lab_pin.sym} 920 -700 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -700 0 0 {name=RR6 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -730 0 1 {name=l52 lab=REF_5}
C {lab_pin.sym} 1000 -670 0 1 {name=l53 lab=REF_6}
C {lab_pin.sym} 980 -700 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -700 0 0 {name=RR7 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -730 0 1 {name=l55 lab=REF_6}
C {lab_pin.sym} 1060 -670 0 1 {name=l56 lab=REF_7}
C {lab_pin.sym} 1040 -700 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -700 0 0 {name=RR8 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -730 0 1 {name=l58 lab=REF_7}
C {lab_pin.sym} 1120 -670 0 1 {name=l59 lab=REF_8}
C {lab_pin.sym} 1100 -700 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 -700 0 0 {name=RR9 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -730 0 1 {name=l61 lab=REF_8}
C {lab_pin.sym} 1180 -670 0 1 {name=l62 lab=REF_9}
C {lab_pin.sym} 1160 -700 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -700 0 0 {name=RR10 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -730 0 1 {name=l64 lab=REF_9}
C {lab_pin.sym} 1240 -670 0 1 {name=l65 lab=REF_10}
C {lab_pin.sym} 1220 -700 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -700 0 0 {name=RR11 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -730 0 1 {name=l67 lab=REF_10}
C {lab_pin.sym} 1300 -670 0 1 {name=l68 lab=REF_11}
C {lab_pin.sym} 1280 -700 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -700 0 0 {name=RR12 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -730 0 1 {name=l70 lab=REF_11}
C {lab_pin.sym} 1360 -670 0 1 {name=l71 lab=REF_12}
C {lab_pin.sym} 1340 -700 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 -700 0 0 {name=RR13 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -730 0 1 {name=l73 lab=REF_12}
C {lab_pin.sym} 1420 -670 0 1 {name=l74 lab=REF_13}
C {lab_pin.sym} 1400 -700 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 -700 0 0 {name=RR14 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -730 0 1 {name=l76 lab=REF_13}
C {lab_pin.sym} 1480 -670 0 1 {name=l77 lab=REF_14}
C {lab_pin.sym} 1460 -700 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 -700 0 0 {name=RR15 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -730 0 1 {name=l79 lab=REF_14}
C {lab_pin.sym} 1540 -670 0 1 {name=l80 lab=REF_15}
C {lab_pin.sym} 1520 -700 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -560 0 0 {name=RR16 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -590 0 1 {name=l82 lab=REF_15}
C {lab_pin.sym} 700 -530 0 1 {name=l83 lab=REF_16}
C {lab_pin.sym} 680 -560 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -560 0 0 {name=RR17 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -590 0 1 {name=l85 lab=REF_16}
C {lab_pin.sym} 760 -530 0 1 {name=l86 lab=REF_17}
C {lab_pin.sym} 740 -560 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -560 0 0 {name=RR18 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -590 0 1 {name=l88 lab=REF_17}
C {lab_pin.sym} 820 -530 0 1 {name=l89 lab=REF_18}
C {lab_pin.sym} 800 -560 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -560 0 0 {name=RR19 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -590 0 1 {name=l91 lab=REF_18}
C {lab_pin.sym} 880 -530 0 1 {name=l92 lab=REF_19}
C {lab_pin.sym} 860 -560 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -560 0 0 {name=RR20 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -590 0 1 {name=l94 lab=REF_19}
C {lab_pin.sym} 940 -530 0 1 {name=l95 lab=REF_20}
C {lab_pin.sym} 920 -560 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -560 0 0 {name=RR21 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -590 0 1 {name=l97 lab=REF_20}
C {lab_pin.sym} 1000 -530 0 1 {name=l98 lab=REF_21}
C {lab_pin.sym} 980 -560 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -560 0 0 {name=RR22 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -590 0 1 {name=l100 lab=REF_21}
C {lab_pin.sym} 1060 -530 0 1 {name=l101 lab=REF_22}
C {lab_pin.sym} 1040 -560 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -560 0 0 {name=RR23 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -590 0 1 {name=l103 lab=REF_22}
C {lab_pin.sym} 1120 -530 0 1 {name=l104 lab=REF_23}
C {lab_pin.sym} 1100 -560 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 -560 0 0 {name=RR24 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -590 0 1 {name=l106 lab=REF_23}
C {lab_pin.sym} 1180 -530 0 1 {name=l107 lab=REF_24}
C {lab_pin.sym} 1160 -560 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -560 0 0 {name=RR25 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -590 0 1 {name=l109 lab=REF_24}
C {lab_pin.sym} 1240 -530 0 1 {name=l110 lab=REF_25}
C {lab_pin.sym} 1220 -560 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -560 0 0 {name=RR26 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -590 0 1 {name=l112 lab=REF_25}
C {lab_pin.sym} 1300 -530 0 1 {name=l113 lab=REF_26}
C {lab_pin.sym} 1280 -560 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -560 0 0 {name=RR27 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -590 0 1 {name=l115 lab=REF_26}
C {lab_pin.sym} 1360 -530 0 1 {name=l116 lab=REF_27}
C {lab_pin.sym} 1340 -560 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 -560 0 0 {name=RR28 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -590 0 1 {name=l118 lab=REF_27}
C {lab_pin.sym} 1420 -530 0 1 {name=l119 lab=REF_28}
C {lab_pin.sym} 1400 -560 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 -560 0 0 {name=RR29 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -590 0 1 {name=l121 lab=REF_28}
C {lab_pin.sym} 1480 -530 0 1 {name=l122 lab=REF_29}
C {lab_pin.sym} 1460 -560 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 -560 0 0 {name=RR30 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -590 0 1 {name=l124 lab=REF_29}
C {lab_pin.sym} 1540 -530 0 1 {name=l125 lab=REF_30}
C {lab_pin.sym} 1520 -560 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -420 0 0 {name=RR31 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -450 0 1 {name=l127 lab=REF_30}
C {lab_pin.sym} 700 -390 0 1 {name=l128 lab=REF_31}
C {lab_pin.sym} 680 -420 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -420 0 0 {name=RR32 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -450 0 1 {name=l130 lab=REF_31}
C {lab_pin.sym} 760 -390 0 1 {name=l131 lab=REF_32}
C {lab_pin.sym} 740 -420 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -420 0 0 {name=RR33 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -450 0 1 {name=l133 lab=REF_32}
C {lab_pin.sym} 820 -390 0 1 {name=l134 lab=REF_33}
C {lab_pin.sym} 800 -420 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -420 0 0 {name=RR34 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -450 0 1 {name=l136 lab=REF_33}
C {lab_pin.sym} 880 -390 0 1 {name=l137 lab=REF_34}
C {lab_pin.sym} 860 -420 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 -420 0 0 {name=RR35 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -450 0 1 {name=l139 lab=REF_34}
C {lab_pin.sym} 940 -390 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 920 -420 0 0 {name=l141 lab=VSS}
T {MA1, MA2 hold REF_TOP at VREF; the diode loads keep the loop gain low, so it needs no capacitor} 0 -260 0 0 0.3 0.3 {}
T {MR1 drives VREF over RR1..RR35 (35 units of 360 um at 0.35 um); MR2 copies half of it into the tail} 0 -230 0 0 0.3 0.3 {}
T {comparator} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MLD1 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l142 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l143 lab=LOAD_GATE}
C {lab_pin.sym} 20 30 0 1 {name=l144 lab=LD_1}
C {lab_pin.sym} 20 0 0 1 {name=l145 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 140 0 0 {name=MLD2 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l146 lab=LD_1}
C {lab_pin.sym} -20 140 0 0 {name=l147 lab=LOAD_GATE}
C {lab_pin.sym} 20 170 0 1 {name=l148 lab=LD_2}
C {lab_pin.sym} 20 140 0 1 {name=l149 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 280 0 0 {name=MLD3 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l150 lab=LD_2}
C {lab_pin.sym} -20 280 0 0 {name=l151 lab=LOAD_GATE}
C {lab_pin.sym} 20 310 0 1 {name=l152 lab=LD_3}
C {lab_pin.sym} 20 280 0 1 {name=l153 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 420 0 0 {name=MLD4 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l154 lab=LD_3}
C {lab_pin.sym} -20 420 0 0 {name=l155 lab=LOAD_GATE}
C {lab_pin.sym} 20 450 0 1 {name=l156 lab=LD_4}
C {lab_pin.sym} 20 420 0 1 {name=l157 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MLD5 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l158 lab=LD_4}
C {lab_pin.sym} -20 560 0 0 {name=l159 lab=LOAD_GATE}
C {lab_pin.sym} 20 590 0 1 {name=l160 lab=LD_5}
C {lab_pin.sym} 20 560 0 1 {name=l161 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MLD6 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l162 lab=LD_5}
C {lab_pin.sym} -20 700 0 0 {name=l163 lab=LOAD_GATE}
C {lab_pin.sym} 20 730 0 1 {name=l164 lab=LD_6}
C {lab_pin.sym} 20 700 0 1 {name=l165 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 840 0 0 {name=MLD7 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l166 lab=LD_6}
C {lab_pin.sym} -20 840 0 0 {name=l167 lab=LOAD_GATE}
C {lab_pin.sym} 20 870 0 1 {name=l168 lab=LD_7}
C {lab_pin.sym} 20 840 0 1 {name=l169 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 980 0 0 {name=MLD8 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l170 lab=LD_7}
C {lab_pin.sym} -20 980 0 0 {name=l171 lab=LOAD_GATE}
C {lab_pin.sym} 20 1010 0 1 {name=l172 lab=LOAD_GATE}
C {lab_pin.sym} 20 980 0 1 {name=l173 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=MLO1 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l174 lab=VIN}
C {lab_pin.sym} 140 0 0 0 {name=l175 lab=LOAD_GATE}
C {lab_pin.sym} 180 30 0 1 {name=l176 lab=LO_1}
C {lab_pin.sym} 180 0 0 1 {name=l177 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 140 0 0 {name=MLO2 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 110 0 1 {name=l178 lab=LO_1}
C {lab_pin.sym} 140 140 0 0 {name=l179 lab=LOAD_GATE}
C {lab_pin.sym} 180 170 0 1 {name=l180 lab=LO_2}
C {lab_pin.sym} 180 140 0 1 {name=l181 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 280 0 0 {name=MLO3 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l182 lab=LO_2}
C {lab_pin.sym} 140 280 0 0 {name=l183 lab=LOAD_GATE}
C {lab_pin.sym} 180 310 0 1 {name=l184 lab=LO_3}
C {lab_pin.sym} 180 280 0 1 {name=l185 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 420 0 0 {name=MLO4 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l186 lab=LO_3}
C {lab_pin.sym} 140 420 0 0 {name=l187 lab=LOAD_GATE}
C {lab_pin.sym} 180 450 0 1 {name=l188 lab=LO_4}
C {lab_pin.sym} 180 420 0 1 {name=l189 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 560 0 0 {name=MLO5 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 530 0 1 {name=l190 lab=LO_4}
C {lab_pin.sym} 140 560 0 0 {name=l191 lab=LOAD_GATE}
C {lab_pin.sym} 180 590 0 1 {name=l192 lab=LO_5}
C {lab_pin.sym} 180 560 0 1 {name=l193 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 700 0 0 {name=MLO6 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 670 0 1 {name=l194 lab=LO_5}
C {lab_pin.sym} 140 700 0 0 {name=l195 lab=LOAD_GATE}
C {lab_pin.sym} 180 730 0 1 {name=l196 lab=LO_6}
C {lab_pin.sym} 180 700 0 1 {name=l197 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 840 0 0 {name=MLO7 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 810 0 1 {name=l198 lab=LO_6}
C {lab_pin.sym} 140 840 0 0 {name=l199 lab=LOAD_GATE}
C {lab_pin.sym} 180 870 0 1 {name=l200 lab=LO_7}
C {lab_pin.sym} 180 840 0 1 {name=l201 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 980 0 0 {name=MLO8 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 950 0 1 {name=l202 lab=LO_7}
C {lab_pin.sym} 140 980 0 0 {name=l203 lab=LOAD_GATE}
C {lab_pin.sym} 180 1010 0 1 {name=l204 lab=STAGE_OUT}
C {lab_pin.sym} 180 980 0 1 {name=l205 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1120 0 0 {name=MIR1 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l206 lab=LOAD_GATE}
C {lab_pin.sym} -20 1120 0 0 {name=l207 lab=VREF}
C {lab_pin.sym} 20 1150 0 1 {name=l208 lab=IR_1}
C {lab_pin.sym} 20 1120 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1260 0 0 {name=MIR2 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l210 lab=IR_1}
C {lab_pin.sym} -20 1260 0 0 {name=l211 lab=VREF}
C {lab_pin.sym} 20 1290 0 1 {name=l212 lab=IR_2}
C {lab_pin.sym} 20 1260 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MIR3 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l214 lab=IR_2}
C {lab_pin.sym} -20 1400 0 0 {name=l215 lab=VREF}
C {lab_pin.sym} 20 1430 0 1 {name=l216 lab=TAIL}
C {lab_pin.sym} 20 1400 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1120 0 0 {name=MIF1 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1090 0 1 {name=l218 lab=STAGE_OUT}
C {lab_pin.sym} 140 1120 0 0 {name=l219 lab=FB}
C {lab_pin.sym} 180 1150 0 1 {name=l220 lab=IF_1}
C {lab_pin.sym} 180 1120 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1260 0 0 {name=MIF2 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1230 0 1 {name=l222 lab=IF_1}
C {lab_pin.sym} 140 1260 0 0 {name=l223 lab=FB}
C {lab_pin.sym} 180 1290 0 1 {name=l224 lab=IF_2}
C {lab_pin.sym} 180 1260 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1400 0 0 {name=MIF3 W=4 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 1370 0 1 {name=l226 lab=IF_2}
C {lab_pin.sym} 140 1400 0 0 {name=l227 lab=FB}
C {lab_pin.sym} 180 1430 0 1 {name=l228 lab=FB_SOURCE}
C {lab_pin.sym} 180 1400 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1400 0 0 {name=RO1 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1370 0 1 {name=l230 lab=FB_SOURCE}
C {lab_pin.sym} 300 1430 0 1 {name=l231 lab=TAIL}
C {lab_pin.sym} 280 1400 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 1540 0 0 {name=MTT1 W=3 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1510 0 1 {name=l233 lab=TAIL}
C {lab_pin.sym} 60 1540 0 0 {name=l234 lab=TAIL_GATE}
C {lab_pin.sym} 100 1570 0 1 {name=l235 lab=TT_1}
C {lab_pin.sym} 100 1540 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 1680 0 0 {name=MTT2 W=3 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 1650 0 1 {name=l237 lab=TT_1}
C {lab_pin.sym} 60 1680 0 0 {name=l238 lab=TAIL_GATE}
C {lab_pin.sym} 100 1710 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 100 1680 0 1 {name=l240 lab=VSS}
T {RO1 is one unit of the reference string, so the trip is a ratio of resistors and mirrors} 0 1860 0 0 0.3 0.3 {}
T {long input and load stacks for matching; no DC current from FB or VREF} 0 1890 0 0 0.3 0.3 {}
T {gain stage and sink} 900 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MG1 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l241 lab=VIN}
C {lab_pin.sym} 880 0 0 0 {name=l242 lab=STAGE_OUT}
C {lab_pin.sym} 920 30 0 1 {name=l243 lab=G_1}
C {lab_pin.sym} 920 0 0 1 {name=l244 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 140 0 0 {name=MG2 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l245 lab=G_1}
C {lab_pin.sym} 880 140 0 0 {name=l246 lab=STAGE_OUT}
C {lab_pin.sym} 920 170 0 1 {name=l247 lab=G_2}
C {lab_pin.sym} 920 140 0 1 {name=l248 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 280 0 0 {name=MG3 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l249 lab=G_2}
C {lab_pin.sym} 880 280 0 0 {name=l250 lab=STAGE_OUT}
C {lab_pin.sym} 920 310 0 1 {name=l251 lab=G_3}
C {lab_pin.sym} 920 280 0 1 {name=l252 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 420 0 0 {name=MG4 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l253 lab=G_3}
C {lab_pin.sym} 880 420 0 0 {name=l254 lab=STAGE_OUT}
C {lab_pin.sym} 920 450 0 1 {name=l255 lab=G_4}
C {lab_pin.sym} 920 420 0 1 {name=l256 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 560 0 0 {name=MG5 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l257 lab=G_4}
C {lab_pin.sym} 880 560 0 0 {name=l258 lab=STAGE_OUT}
C {lab_pin.sym} 920 590 0 1 {name=l259 lab=G_5}
C {lab_pin.sym} 920 560 0 1 {name=l260 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 700 0 0 {name=MG6 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l261 lab=G_5}
C {lab_pin.sym} 880 700 0 0 {name=l262 lab=STAGE_OUT}
C {lab_pin.sym} 920 730 0 1 {name=l263 lab=G_6}
C {lab_pin.sym} 920 700 0 1 {name=l264 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 840 0 0 {name=MG7 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l265 lab=G_6}
C {lab_pin.sym} 880 840 0 0 {name=l266 lab=STAGE_OUT}
C {lab_pin.sym} 920 870 0 1 {name=l267 lab=G_7}
C {lab_pin.sym} 920 840 0 1 {name=l268 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 980 0 0 {name=MG8 W=1 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 950 0 1 {name=l269 lab=G_7}
C {lab_pin.sym} 880 980 0 0 {name=l270 lab=STAGE_OUT}
C {lab_pin.sym} 920 1010 0 1 {name=l271 lab=SINK_GATE}
C {lab_pin.sym} 920 980 0 1 {name=l272 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1120 0 0 {name=MGS W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 1 {name=l273 lab=SINK_GATE}
C {lab_pin.sym} 880 1120 0 0 {name=l274 lab=NB}
C {lab_pin.sym} 920 1150 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 920 1120 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1120 0 0 {name=MSINK W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1090 0 1 {name=l277 lab=VOUT}
C {lab_pin.sym} 1080 1120 0 0 {name=l278 lab=SINK_GATE}
C {lab_pin.sym} 1120 1150 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1120 1120 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1120 0 0 {name=MOFF W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l281 lab=SINK_GATE}
C {lab_pin.sym} 1280 1120 0 0 {name=l282 lab=OFF_H}
C {lab_pin.sym} 1320 1150 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1320 1120 0 1 {name=l284 lab=VSS}
T {MG1..MG8 copy the load stack, so SINK_GATE switches where the branches balance} 900 1250 0 0 0.3 0.3 {}
T {MOFF holds the sink off while OFF_H is high, for the modes that force VOUT} 900 1280 0 0 0.3 0.3 {}
T {estimated wire loads} 1400 -800 0 0 0.4 0.4 {}
C {capa.sym} 1400 -700 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1400 -730 0 1 {name=l285 lab=FB}
C {lab_pin.sym} 1400 -670 0 1 {name=l286 lab=VSS}
C {capa.sym} 1500 -700 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 1500 -730 0 1 {name=l287 lab=VREF}
C {lab_pin.sym} 1500 -670 0 1 {name=l288 lab=VSS}
C {capa.sym} 1600 -700 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 1600 -730 0 1 {name=l289 lab=NB}
C {lab_pin.sym} 1600 -670 0 1 {name=l290 lab=VSS}
T {FB and VREF from the amplifier, NB from the bias} 1400 -620 0 0 0.3 0.3 {}
