v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_schm_cmos: Y = A with hysteresis, the threshold control of thesis figure 6.1 into a two-inverter pre-driver and a CMOS output inverter} 40 -760 0 0 0.4 0.4 {}
C {ipin.sym} 60 -320 0 0 {name=p1 lab=A}
C {opin.sym} 60 -290 0 0 {name=p2 lab=Y}
C {iopin.sym} 60 -260 0 1 {name=p3 lab=VDD}
C {iopin.sym} 60 -230 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M1
l=\{l\}
w=\{w_p1\}
ng=\{ng_p1\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -590 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 -530 0 1 {name=l3 lab=N3}
C {lab_pin.sym} 220 -560 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M2
l=\{l\}
w=\{w_p2\}
ng=\{ng_p2\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -470 0 1 {name=l5 lab=N3}
C {lab_pin.sym} 180 -440 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 -410 0 1 {name=l7 lab=X}
C {lab_pin.sym} 220 -440 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -500 0 0 {name=M3
l=\{l\}
w=\{w_p3\}
ng=\{ng_p3\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -530 0 1 {name=l9 lab=N3}
C {lab_pin.sym} 320 -500 0 0 {name=l10 lab=X}
C {lab_pin.sym} 360 -470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 360 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -320 0 0 {name=M5
l=\{l\}
w=\{w_n5\}
ng=\{ng_n5\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -350 0 1 {name=l13 lab=X}
C {lab_pin.sym} 180 -320 0 0 {name=l14 lab=A}
C {lab_pin.sym} 220 -290 0 1 {name=l15 lab=N4}
C {lab_pin.sym} 220 -320 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M4
l=\{l\}
w=\{w_n4\}
ng=\{ng_n4\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=N4}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=A}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -260 0 0 {name=M6
l=\{l\}
w=\{w_n6\}
ng=\{ng_n6\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 320 -260 0 0 {name=l22 lab=X}
C {lab_pin.sym} 360 -230 0 1 {name=l23 lab=N4}
C {lab_pin.sym} 360 -260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -440 0 0 {name=MPI
l=\{l\}
w=\{w_pi\}
ng=\{ng_pi\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -470 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 460 -440 0 0 {name=l26 lab=X}
C {lab_pin.sym} 500 -410 0 1 {name=l27 lab=XB}
C {lab_pin.sym} 500 -440 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -320 0 0 {name=MNI
l=\{l\}
w=\{w_ni\}
ng=\{ng_ni\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -350 0 1 {name=l29 lab=XB}
C {lab_pin.sym} 460 -320 0 0 {name=l30 lab=X}
C {lab_pin.sym} 500 -290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 500 -320 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -440 0 0 {name=MPD
l=\{l\}
w=\{w_pd\}
ng=\{ng_pd\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 600 -440 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 640 -410 0 1 {name=l35 lab=XD}
C {lab_pin.sym} 640 -440 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -320 0 0 {name=MND
l=\{l\}
w=\{w_nd\}
ng=\{ng_nd\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -350 0 1 {name=l37 lab=XD}
C {lab_pin.sym} 600 -320 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 640 -290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 640 -320 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -440 0 0 {name=MPS
l=\{l\}
w=\{w_ps\}
ng=\{ng_ps\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 740 -440 0 0 {name=l42 lab=XD}
C {lab_pin.sym} 780 -410 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 780 -440 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -320 0 0 {name=MNS
l=\{l\}
w=\{w_ns\}
ng=\{ng_ns\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -350 0 1 {name=l45 lab=Y}
C {lab_pin.sym} 740 -320 0 0 {name=l46 lab=XD}
C {lab_pin.sym} 780 -290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 780 -320 0 1 {name=l48 lab=VSS}
