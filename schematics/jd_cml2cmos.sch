v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_cml2cmos: level converter, a CML level shifter, an nmos pair into a pmos mirror and two inverters, Y = A} 40 -760 0 0 0.4 0.4 {}
C {ipin.sym} 60 -320 0 0 {name=p1 lab=A}
C {ipin.sym} 60 -290 0 0 {name=p2 lab=AN}
C {opin.sym} 60 -260 0 0 {name=p3 lab=Y}
C {iopin.sym} 60 -230 0 1 {name=p4 lab=VBN}
C {iopin.sym} 60 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 -170 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=MT1
l=\{l_tail\}
w=\{w_tail\}
ng=\{ng_tail\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -150 0 1 {name=l7 lab=T1}
C {lab_pin.sym} 320 -120 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 360 -90 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 360 -120 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -280 0 0 {name=MA
l=\{l\}
w=\{w_shift\}
ng=\{ng_shift\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -310 0 1 {name=l11 lab=B}
C {lab_pin.sym} 200 -280 0 0 {name=l12 lab=A}
C {lab_pin.sym} 240 -250 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 240 -280 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -280 0 0 {name=MAN
l=\{l\}
w=\{w_shift\}
ng=\{ng_shift\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -310 0 1 {name=l15 lab=BN}
C {lab_pin.sym} 440 -280 0 0 {name=l16 lab=AN}
C {lab_pin.sym} 480 -250 0 1 {name=l17 lab=T1}
C {lab_pin.sym} 480 -280 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 220 -440 0 0 {name=R1
w=\{w_load\}
l=\{l_load\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 220 -470 0 0 {name=l19 lab=CM}
C {lab_pin.sym} 220 -410 0 0 {name=l20 lab=B}
C {sg13g2_pr/rppd.sym} 460 -440 0 0 {name=R2
w=\{w_load\}
l=\{l_load\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 460 -470 0 0 {name=l21 lab=CM}
C {lab_pin.sym} 460 -410 0 0 {name=l22 lab=BN}
C {sg13g2_pr/rppd.sym} 340 -580 0 0 {name=RCM
w=\{w_cm\}
l=\{l_cm\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 -610 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 340 -550 0 0 {name=l24 lab=CM}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 0 {name=MT2
l=\{l_tail\}
w=\{w_tail\}
ng=\{ng_tail\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -150 0 1 {name=l25 lab=T2}
C {lab_pin.sym} 720 -120 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 760 -90 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 760 -120 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -280 0 0 {name=MB
l=\{l\}
w=\{w_amp\}
ng=\{ng_amp\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -310 0 1 {name=l29 lab=PD}
C {lab_pin.sym} 620 -280 0 0 {name=l30 lab=BN}
C {lab_pin.sym} 660 -250 0 1 {name=l31 lab=T2}
C {lab_pin.sym} 660 -280 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -280 0 0 {name=MBN
l=\{l\}
w=\{w_amp\}
ng=\{ng_amp\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -310 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 820 -280 0 0 {name=l34 lab=B}
C {lab_pin.sym} 860 -250 0 1 {name=l35 lab=T2}
C {lab_pin.sym} 860 -280 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -440 0 0 {name=MP1
l=\{l\}
w=\{w_mirror\}
ng=\{ng_mirror\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -440 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 660 -410 0 1 {name=l39 lab=PD}
C {lab_pin.sym} 660 -440 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -440 0 0 {name=MP2
l=\{l\}
w=\{w_mirror\}
ng=\{ng_mirror\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 -440 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 860 -410 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 860 -440 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -280 0 0 {name=MN3
l=\{l\}
w=\{w_n3\}
ng=\{ng_n3\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -310 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 1060 -250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 -280 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -440 0 0 {name=MP3
l=\{l\}
w=\{w_p3\}
ng=\{ng_p3\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -470 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 -440 0 0 {name=l50 lab=OUT}
C {lab_pin.sym} 1060 -410 0 1 {name=l51 lab=X}
C {lab_pin.sym} 1060 -440 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -280 0 0 {name=MN4
l=\{l\}
w=\{w_n4\}
ng=\{ng_n4\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -310 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 1220 -280 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1260 -250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1260 -280 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=MP4
l=\{l\}
w=\{w_p4\}
ng=\{ng_p4\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 -440 0 0 {name=l58 lab=X}
C {lab_pin.sym} 1260 -410 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 1260 -440 0 1 {name=l60 lab=VDD}
