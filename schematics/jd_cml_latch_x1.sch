v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_cml_latch_x1: CML D latch, transparent while CK = 1, held by the cross-coupled pair while CK = 0} 40 -760 0 0 0.4 0.4 {}
C {ipin.sym} 60 -320 0 0 {name=p1 lab=D}
C {ipin.sym} 60 -290 0 0 {name=p2 lab=DN}
C {ipin.sym} 60 -260 0 0 {name=p3 lab=CK}
C {ipin.sym} 60 -230 0 0 {name=p4 lab=CKN}
C {opin.sym} 60 -200 0 0 {name=p5 lab=Q}
C {opin.sym} 60 -170 0 0 {name=p6 lab=QN}
C {iopin.sym} 60 -140 0 1 {name=p7 lab=VBN}
C {iopin.sym} 60 -110 0 1 {name=p8 lab=VDD}
C {iopin.sym} 60 -80 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MT
l=\{l_tail\}
w=\{w_tail\}
ng=\{ng_tail\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -150 0 1 {name=l1 lab=T}
C {lab_pin.sym} 320 -120 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 360 -90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 360 -120 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -280 0 0 {name=MCK
l=\{l_pair\}
w=\{w_clock\}
ng=\{ng_clock\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -310 0 1 {name=l5 lab=S1}
C {lab_pin.sym} 200 -280 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 240 -250 0 1 {name=l7 lab=T}
C {lab_pin.sym} 240 -280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -280 0 0 {name=MCKN
l=\{l_pair\}
w=\{w_clock\}
ng=\{ng_clock\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -310 0 1 {name=l9 lab=S2}
C {lab_pin.sym} 540 -280 0 0 {name=l10 lab=CKN}
C {lab_pin.sym} 580 -250 0 1 {name=l11 lab=T}
C {lab_pin.sym} 580 -280 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -440 0 0 {name=MD
l=\{l_pair\}
w=\{w_pair\}
ng=\{ng_pair\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -470 0 1 {name=l13 lab=QN}
C {lab_pin.sym} 120 -440 0 0 {name=l14 lab=D}
C {lab_pin.sym} 160 -410 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 160 -440 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -440 0 0 {name=MDN
l=\{l_pair\}
w=\{w_pair\}
ng=\{ng_pair\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -470 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 320 -440 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 360 -410 0 1 {name=l19 lab=S1}
C {lab_pin.sym} 360 -440 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -440 0 0 {name=MH1
l=\{l_pair\}
w=\{w_pair\}
ng=\{ng_pair\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -470 0 1 {name=l21 lab=QN}
C {lab_pin.sym} 540 -440 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 580 -410 0 1 {name=l23 lab=S2}
C {lab_pin.sym} 580 -440 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -440 0 0 {name=MH2
l=\{l_pair\}
w=\{w_pair\}
ng=\{ng_pair\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -470 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 740 -440 0 0 {name=l26 lab=QN}
C {lab_pin.sym} 780 -410 0 1 {name=l27 lab=S2}
C {lab_pin.sym} 780 -440 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 -600 0 0 {name=R1
w=\{w_load\}
l=\{l_load\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 -630 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 340 -570 0 0 {name=l30 lab=Q}
C {sg13g2_pr/rppd.sym} 140 -600 0 0 {name=R2
w=\{w_load\}
l=\{l_load\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 140 -630 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 140 -570 0 0 {name=l32 lab=QN}
