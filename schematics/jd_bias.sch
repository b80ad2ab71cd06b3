v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_bias: IREF into a diode-connected sg13_lv_nmos sets VBN through an rppd filter} 40 -380 0 0 0.4 0.4 {}
C {iopin.sym} 60 -300 0 1 {name=p1 lab=IREF}
C {iopin.sym} 60 -270 0 1 {name=p2 lab=VBN}
C {iopin.sym} 60 -240 0 1 {name=p3 lab=VDD}
C {iopin.sym} 60 -210 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1
l=\{l_diode\}
w=\{w_diode\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=R1
w=\{w_filter\}
l=\{l_filter\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -230 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 500 -170 0 0 {name=l6 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M2
l=\{l_cap\}
w=\{w_cap\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 680 -200 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 720 -170 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l10 lab=VSS}
