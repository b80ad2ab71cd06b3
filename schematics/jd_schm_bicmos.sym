v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
T {@symname} -80 130 0 0 0.25 0.25 {}
T {@name} -80 -145 0 0 0.25 0.25 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A dir=in}
T {A} -75 -66 0 0 0.2 0.2 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=Y dir=out}
T {Y} 75 -66 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {VDD} -10 -95 0 0 0.2 0.2 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} -10 82 0 0 0.2 0.2 {}
