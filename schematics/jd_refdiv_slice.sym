v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
T {@symname} -100 130 0 0 0.25 0.25 {}
T {@name} -100 -145 0 0 0.25 0.25 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=REFIN dir=in}
T {REFIN} -95 -66 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IREF dir=inout}
T {IREF} -95 54 0 0 0.2 0.2 {}
L 4 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=DIV dir=out}
T {DIV} 95 -66 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=CKS dir=out}
T {CKS} 95 -26 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {VDD} -10 -95 0 0 0.2 0.2 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} -10 82 0 0 0.2 0.2 {}
