v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VIN dir=inout}
L 4 -80 -50 -60 -50 {}
T {VIN} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
L 4 -80 -30 -60 -30 {}
T {VSS} -55 -34 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VOUT dir=inout}
L 4 60 -50 80 -50 {}
T {VOUT} 55 -54 0 1 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=FB dir=inout}
L 4 -80 -10 -60 -10 {}
T {FB} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VREF dir=inout}
L 4 -80 10 -60 10 {}
T {VREF} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=NB dir=inout}
L 4 -80 30 -60 30 {}
T {NB} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=OFF_H dir=inout}
L 4 -80 50 -60 50 {}
T {OFF_H} -55 46 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.2 0.2 {}
