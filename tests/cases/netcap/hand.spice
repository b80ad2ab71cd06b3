* hand-made wiring case for the netcap report
.subckt hand A B OUT VSS
X0 A B OUT VSS hand_core w=2u
Rfloat0 n1 0 1e15
Cw0 A B 1e-15
Cw1 A 0 2e-15
Cw2 B VSS 0.0000000000000015
Cw3 A VSS 1f
Cw4 b OUT
+ 2.5e-16
Cw5 OUT VSS 0.5e-15
.ends hand
