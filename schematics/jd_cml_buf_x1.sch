v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_cml_buf_x1: CML buffer, Y = A, its loads hung from VDD through RCM for a clock-level output} 40 -760 0 0 0.4 0.4 {}
C {ipin.sym} 60 -320 0 0 {name=p1 lab=A}
C {ipin.sym} 60 -290 0 0 {name=p2 lab=AN}
C {opin.sym} 60 -260 0 0 {name=p3 lab=Y}
C {opin.sym} 60 -230 0 0 {name=p4 lab=YN}
C {iopin.sym} 60 -200 0 1 {name=p5 lab=VBN}
C {iopin.sym} 60 -170 0 1 {name=p6 lab=VDD}
C {iopin.sym} 60 -140 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MT
l=\{l_tail\}
w=\{w_tail\}
ng=\{ng_tail\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -150 0 1 {name=l8 lab=T}
C {lab_pin.sym} 320 -120 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 360 -90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 360 -120 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -280 0 0 {name=MA
l=\{l_pair\}
w=\{w_pair\}
ng=\{ng_pair\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -310 0 1 {name=l12 lab=YN}
C {lab_pin.sym} 200 -280 0 0 {name=l13 lab=A}
C {lab_pin.sym} 240 -250 0 1 {name=l14 lab=T}
C {lab_pin.sym} 240 -280 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -280 0 0 {name=MAN
l=\{l_pair\}
w=\{w_pair\}
ng=\{ng_pair\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -310 0 1 {name=l16 lab=Y}
C {lab_pin.sym} 440 -280 0 0 {name=l17 lab=AN}
C {lab_pin.sym} 480 -250 0 1 {name=l18 lab=T}
C {lab_pin.sym} 480 -280 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/rppd.sym} 460 -440 0 0 {name=R1
w=\{w_load\}
l=\{l_load\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -470 0 0 {name=l20 lab=CM}
C {lab_pin.sym} 460 -410 0 0 {name=l21 lab=Y}
C {sg13g2_pr/rppd.sym} 220 -440 0 0 {name=R2
w=\{w_load\}
l=\{l_load\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 220 -470 0 0 {name=l22 lab=CM}
C {lab_pin.sym} 220 -410 0 0 {name=l23 lab=YN}
C {sg13g2_pr/rppd.sym} 340 -580 0 0 {name=RCM
w=\{w_cm\}
l=\{l_cm\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 -610 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 340 -550 0 0 {name=l25 lab=CM}
