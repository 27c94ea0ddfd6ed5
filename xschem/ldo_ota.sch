v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M3 W=32 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=MIR}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=MIR}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M4 W=32 L=12 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=MIR}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=60 L=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=MIR}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=60 L=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=M5 W=20 L=2 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -100 0 0 {name=R1 L=1050 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -130 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 500 -70 0 0 {name=l22 lab=ZERO}
C {lab_pin.sym} 480 -100 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=165 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l24 lab=ZERO}
C {lab_pin.sym} 500 130 0 0 {name=l25 lab=VSS}
T {load 32/12, weak inversion, so OUT reaches within 0.1 V of VIN} -60 -300 0 0 0.25 0.25 {}
T {pair 60/6 in weak inversion, body on VSS, long for 50 dB of gain at ss_hot} -60 70 0 0 0.25 0.25 {}
T {narrow, so its gate-drain overlap puts little Miller load on FB} -60 85 0 0 0.25 0.25 {}
T {the body effect keeps TAIL near 0.3 V at ff_hot, so OUT can fall low enough to turn the driver off} -60 100 0 0 0.25 0.25 {}
T {tail: eight bias units, 4 uA, weak inversion for 0.1 V of headroom at ss_cold} 0 260 0 0 0.25 0.25 {}
T {zero: R_z 1.05 Mohm, C_c 300 pF, about 500 Hz} 440 -200 0 0 0.25 0.25 {}
T {above the zero the stage gain is gm R_z, about 30 dB, low enough that the R_z pole on OUT sits above the 20 mA crossover} 440 -170 0 0 0.25 0.25 {}
T {INP is the diode side, so OUT falls as INN (FB) rises} -60 140 0 0 0.25 0.25 {}
