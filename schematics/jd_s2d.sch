v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_s2d: Y = A through two inverters, YN = not A through an inverter and an always-on transmission gate, for matched delay} 40 -760 0 0 0.4 0.4 {}
C {ipin.sym} 60 -320 0 0 {name=p1 lab=A}
C {opin.sym} 60 -290 0 0 {name=p2 lab=Y}
C {opin.sym} 60 -260 0 0 {name=p3 lab=YN}
C {iopin.sym} 60 -230 0 1 {name=p4 lab=VDD}
C {iopin.sym} 60 -200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=MP1
l=\{l\}
w=\{w_p1\}
ng=\{ng_p1\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -470 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -440 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 -410 0 1 {name=l8 lab=AB}
C {lab_pin.sym} 220 -440 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -320 0 0 {name=MN1
l=\{l\}
w=\{w_n1\}
ng=\{ng_n1\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -350 0 1 {name=l10 lab=AB}
C {lab_pin.sym} 180 -320 0 0 {name=l11 lab=A}
C {lab_pin.sym} 220 -290 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 220 -320 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=MP2
l=\{l\}
w=\{w_p2\}
ng=\{ng_p2\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -470 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 380 -440 0 0 {name=l15 lab=AB}
C {lab_pin.sym} 420 -410 0 1 {name=l16 lab=Y}
C {lab_pin.sym} 420 -440 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=MN2
l=\{l\}
w=\{w_n2\}
ng=\{ng_n2\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -350 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 380 -320 0 0 {name=l19 lab=AB}
C {lab_pin.sym} 420 -290 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 420 -320 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -320 0 0 {name=MNT
l=\{l\}
w=\{w_nt\}
ng=\{ng_nt\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -350 0 1 {name=l22 lab=YN}
C {lab_pin.sym} 580 -320 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -290 0 1 {name=l24 lab=AB}
C {lab_pin.sym} 620 -320 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MPT
l=\{l\}
w=\{w_pt\}
ng=\{ng_pt\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -470 0 1 {name=l26 lab=AB}
C {lab_pin.sym} 580 -440 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -410 0 1 {name=l28 lab=YN}
C {lab_pin.sym} 620 -440 0 1 {name=l29 lab=VDD}
