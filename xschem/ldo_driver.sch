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
C {ipin.sym} -400 -230 0 0 {name=p10 lab=FB}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=VREF}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=OFF_B}
C {lab_pin.sym} 620 30 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 620 0 0 0 {name=l58 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l59 lab=DG}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=SENSE_H}
C {lab_pin.sym} 820 30 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 0 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 -30 0 0 {name=l308 lab=DG}
C {lab_pin.sym} 930 0 0 0 {name=l309 lab=POFF_H}
C {lab_pin.sym} 970 30 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 970 0 0 0 {name=l311 lab=VSS}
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
T {PASS_OFF and LSENSE hold PG at VIN and turn the driver off, DG to VSS} 580 -90 0 0 0.25 0.25 {}
T {anti-windup: DSRC against AWREF} 1200 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -500 0 0 {name=M15 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l201 lab=VIN}
C {lab_pin.sym} 1180 -500 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 1220 -470 0 1 {name=l203 lab=AWREF}
C {lab_pin.sym} 1220 -500 0 1 {name=l204 lab=VIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -350 0 0 {name=R3 L=1100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -380 0 1 {name=l205 lab=AWREF}
C {lab_pin.sym} 1200 -320 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1180 -350 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M16 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l208 lab=VIN}
C {lab_pin.sym} 1380 -500 0 0 {name=l209 lab=PB}
C {lab_pin.sym} 1420 -470 0 1 {name=l210 lab=AWTAIL}
C {lab_pin.sym} 1420 -500 0 1 {name=l211 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -360 0 0 {name=M17 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l212 lab=AWTAIL}
C {lab_pin.sym} 1380 -360 0 0 {name=l213 lab=DSRC}
C {lab_pin.sym} 1420 -330 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1420 -360 0 1 {name=l215 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -360 0 0 {name=M18 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -390 0 1 {name=l216 lab=AWTAIL}
C {lab_pin.sym} 1540 -360 0 0 {name=l217 lab=AWREF}
C {lab_pin.sym} 1580 -330 0 1 {name=l218 lab=AWMIR}
C {lab_pin.sym} 1580 -360 0 1 {name=l219 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -220 0 0 {name=M19 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1580 -250 0 1 {name=l220 lab=AWMIR}
C {lab_pin.sym} 1540 -220 0 0 {name=l221 lab=AWMIR}
C {lab_pin.sym} 1580 -190 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1580 -220 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 -220 0 0 {name=M20 W=60 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 -250 0 1 {name=l224 lab=GATE}
C {lab_pin.sym} 1700 -220 0 0 {name=l225 lab=AWMIR}
C {lab_pin.sym} 1740 -190 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1740 -220 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -220 0 0 {name=M21 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1900 -250 0 1 {name=l228 lab=HOLD_B}
C {lab_pin.sym} 1860 -220 0 0 {name=l229 lab=AWMIR}
C {lab_pin.sym} 1900 -190 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1900 -220 0 1 {name=l231 lab=VSS}
T {AWREF about 0.4 V, just above the bank saturation (0.3 V), 0.33 V at ss_cold to 0.47 V at ff_hot} 1200 -80 0 0 0.3 0.3 {}
T {M20 sinks 60 times the 0.1 uA tail, more than the 4 uA the amplifier can source} 1200 -50 0 0 0.3 0.3 {}
T {so GATE stops about 0.1 V above the level that gives the limit} 1200 -20 0 0 0.3 0.3 {}
T {boost hold} 1200 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 150 0 0 {name=M22 W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l232 lab=VIN}
C {lab_pin.sym} 1180 150 0 0 {name=l233 lab=PB}
C {lab_pin.sym} 1220 180 0 1 {name=l234 lab=HOLD_B}
C {lab_pin.sym} 1220 150 0 1 {name=l235 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 290 0 0 {name=M23 W=10 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 260 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1180 290 0 0 {name=l237 lab=HOLD_B}
C {lab_pin.sym} 1220 320 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1220 290 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 150 0 0 {name=M24 W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l240 lab=VIN}
C {lab_pin.sym} 1380 150 0 0 {name=l241 lab=PB}
C {lab_pin.sym} 1420 180 0 1 {name=l242 lab=HOLD_P}
C {lab_pin.sym} 1420 150 0 1 {name=l243 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 290 0 0 {name=M25 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 260 0 1 {name=l244 lab=HOLD_P}
C {lab_pin.sym} 1380 290 0 0 {name=l245 lab=HOLD_B}
C {lab_pin.sym} 1420 320 0 1 {name=l246 lab=BOOST_H}
C {lab_pin.sym} 1420 290 0 1 {name=l247 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 430 0 0 {name=M26 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 400 0 1 {name=l248 lab=BOOST_H}
C {lab_pin.sym} 1380 430 0 0 {name=l249 lab=HOLD_B}
C {lab_pin.sym} 1420 460 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 1420 430 0 1 {name=l251 lab=VSS}
T {M21 empties HOLD_B while the anti-windup acts, M22 refills the 0.3 pF of M23 in about 20 us} 1200 550 0 0 0.3 0.3 {}
T {overshoot detector: FB against VREF} 2100 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -500 0 0 {name=M27 W=10 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l252 lab=VIN}
C {lab_pin.sym} 2080 -500 0 0 {name=l253 lab=DET_MIR}
C {lab_pin.sym} 2120 -470 0 1 {name=l254 lab=DET_MIR}
C {lab_pin.sym} 2120 -500 0 1 {name=l255 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 -500 0 0 {name=M28 W=10 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -530 0 1 {name=l256 lab=VIN}
C {lab_pin.sym} 2240 -500 0 0 {name=l257 lab=DET_MIR}
C {lab_pin.sym} 2280 -470 0 1 {name=l258 lab=DET_OUT}
C {lab_pin.sym} 2280 -500 0 1 {name=l259 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -360 0 0 {name=M29 W=25 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l260 lab=DET_MIR}
C {lab_pin.sym} 2080 -360 0 0 {name=l261 lab=VREF}
C {lab_pin.sym} 2120 -330 0 1 {name=l262 lab=DET_TAIL}
C {lab_pin.sym} 2120 -360 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 -360 0 0 {name=M30 W=20 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -390 0 1 {name=l264 lab=DET_OUT}
C {lab_pin.sym} 2240 -360 0 0 {name=l265 lab=FB}
C {lab_pin.sym} 2280 -330 0 1 {name=l266 lab=DET_TAIL}
C {lab_pin.sym} 2280 -360 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -220 0 0 {name=M31 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -250 0 1 {name=l268 lab=DET_TAIL}
C {lab_pin.sym} 2080 -220 0 0 {name=l269 lab=NB}
C {lab_pin.sym} 2120 -190 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 2120 -220 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 -220 0 0 {name=M32 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -250 0 1 {name=l272 lab=DET_TAIL}
C {lab_pin.sym} 2240 -220 0 0 {name=l273 lab=BOOST_H}
C {lab_pin.sym} 2280 -190 0 1 {name=l274 lab=DET_BOOST}
C {lab_pin.sym} 2280 -220 0 1 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 -80 0 0 {name=M33 W=80 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -110 0 1 {name=l276 lab=DET_BOOST}
C {lab_pin.sym} 2240 -80 0 0 {name=l277 lab=NB}
C {lab_pin.sym} 2280 -50 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 2280 -80 0 1 {name=l279 lab=VSS}
T {M30 a fifth narrower than M29: trips 0.7 % above VREF at -40 C, 1.1 % at 105 C (PTAT)} 2100 40 0 0 0.3 0.3 {}
T {M31 0.5 uA answers within a microsecond with the loop railed outside the limit, M33 adds 2 uA while BOOST_H is high} 2100 70 0 0 0.3 0.3 {}
T {long pair and 10/10 mirror keep the trip above the no-load output level in mismatch} 2100 100 0 0 0.3 0.3 {}
T {squaring and pass gate pull-up} 2700 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -500 0 0 {name=M34 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l280 lab=VIN}
C {lab_pin.sym} 2680 -500 0 0 {name=l281 lab=DET_OUT}
C {lab_pin.sym} 2720 -470 0 1 {name=l282 lab=DET_H}
C {lab_pin.sym} 2720 -500 0 1 {name=l283 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -360 0 0 {name=M35 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 1 {name=l284 lab=DET_H}
C {lab_pin.sym} 2680 -360 0 0 {name=l285 lab=DET_OUT}
C {lab_pin.sym} 2720 -330 0 1 {name=l286 lab=DET_N}
C {lab_pin.sym} 2720 -360 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -220 0 0 {name=M36 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -250 0 1 {name=l288 lab=DET_N}
C {lab_pin.sym} 2680 -220 0 0 {name=l289 lab=NB}
C {lab_pin.sym} 2720 -190 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 2720 -220 0 1 {name=l291 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -500 0 0 {name=M37 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 1 {name=l292 lab=VIN}
C {lab_pin.sym} 2880 -500 0 0 {name=l293 lab=PB}
C {lab_pin.sym} 2920 -470 0 1 {name=l294 lab=DET_P}
C {lab_pin.sym} 2920 -500 0 1 {name=l295 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -360 0 0 {name=M38 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -390 0 1 {name=l296 lab=DET_P}
C {lab_pin.sym} 2880 -360 0 0 {name=l297 lab=DET_H}
C {lab_pin.sym} 2920 -330 0 1 {name=l298 lab=DET_B}
C {lab_pin.sym} 2920 -360 0 1 {name=l299 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -220 0 0 {name=M39 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -250 0 1 {name=l300 lab=DET_B}
C {lab_pin.sym} 2880 -220 0 0 {name=l301 lab=DET_H}
C {lab_pin.sym} 2920 -190 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 2920 -220 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -500 0 0 {name=M40 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 -530 0 1 {name=l304 lab=VIN}
C {lab_pin.sym} 3080 -500 0 0 {name=l305 lab=DET_B}
C {lab_pin.sym} 3120 -470 0 1 {name=l306 lab=PG}
C {lab_pin.sym} 3120 -500 0 1 {name=l307 lab=VIN}
T {fast edge toward the trip, current-limited release} 2700 -80 0 0 0.3 0.3 {}
T {M40 overrides the driver (under 0.3 mA at the limit) and lifts the pass gate in under 0.5 us} 2700 -50 0 0 0.3 0.3 {}
