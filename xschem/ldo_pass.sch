v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=PG}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=1 mult=240 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VIN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M4 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VIN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VOUT}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VIN}
T {pass: 240 fingers of 20 um at L = 0.5 um, 4.8 mm} -60 -120 0 0 0.25 0.25 {}
T {carries 23 mA at 0.3 V with PG at 0.6 V, ss and -40 C} -60 -95 0 0 0.25 0.25 {}
T {mirror finger, diode connected: N = 240} 180 -70 0 0 0.25 0.25 {}
T {dummies off, one each side of the mirror finger} 380 -70 0 0 0.25 0.25 {}
