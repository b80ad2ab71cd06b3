v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
T {@symname} -80 90 0 0 0.25 0.25 {}
T {@name} -80 -105 0 0 0.25 0.25 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IREF dir=inout}
T {IREF} -75 -26 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=inout}
T {VBN} 75 -26 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} -10 -55 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -10 42 0 0 0.2 0.2 {}
