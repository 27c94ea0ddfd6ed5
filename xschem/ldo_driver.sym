v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 4 70 -100 70 100 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=VIN dir=inout}
L 4 -90 -80 -70 -80 {}
T {VIN} -65 -84 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=VSS dir=inout}
L 4 -90 80 -70 80 {}
T {VSS} -65 76 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=GATE dir=in}
L 4 -90 -40 -70 -40 {}
T {GATE} -65 -44 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=PG dir=inout}
L 4 70 -60 90 -60 {}
T {PG} 65 -64 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=DSRC dir=inout}
L 4 70 -20 90 -20 {}
T {DSRC} 65 -24 0 1 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=PB dir=in}
L 4 -90 0 -70 0 {}
T {PB} -65 -4 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=NB dir=in}
L 4 -90 20 -70 20 {}
T {NB} -65 16 0 0 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=POFF_H dir=in}
L 4 70 20 90 20 {}
T {POFF_H} 65 16 0 1 0.2 0.2 {}
B 5 87.5 57.5 92.5 62.5 {name=SENSE_H dir=in}
L 4 70 60 90 60 {}
T {SENSE_H} 65 56 0 1 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=FB dir=in}
L 4 -90 40 -70 40 {}
T {FB} -65 36 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=VREF dir=in}
L 4 -90 60 -70 60 {}
T {VREF} -65 56 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.2 0.2 {}
