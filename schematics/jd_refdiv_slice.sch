v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jd_refdiv_slice: the refdiv critical path, squarer to converter, with two latches as the divide-by-two} 40 -460 0 0 0.4 0.4 {}
T {The master is transparent while CKS is low and the slave while it is high, so DIV changes after each rising edge of CKS} 40 -410 0 0 0.3 0.3 {}
C {ipin.sym} 60 -340 0 0 {name=p1 lab=REFIN}
C {iopin.sym} 60 -310 0 1 {name=p2 lab=IREF}
C {opin.sym} 60 -280 0 0 {name=p3 lab=DIV}
C {opin.sym} 60 -250 0 0 {name=p4 lab=CKS}
C {iopin.sym} 60 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 -190 0 1 {name=p6 lab=VSS}
C {jd_bias.sym} 200 0 0 0 {name=xbias}
C {lab_pin.sym} 100 -20 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 300 -20 0 1 {name=l2 lab=VBN}
C {lab_pin.sym} 200 -80 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 200 80 0 0 {name=l4 lab=VSS}
C {jd_schm_bicmos.sym} 600 0 0 0 {name=xschm}
C {lab_pin.sym} 500 -60 0 0 {name=l5 lab=REFIN}
C {lab_pin.sym} 700 -60 0 1 {name=l6 lab=CKS}
C {lab_pin.sym} 600 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 600 120 0 0 {name=l8 lab=VSS}
C {jd_s2d.sym} 1000 0 0 0 {name=xs2d}
C {lab_pin.sym} 900 -60 0 0 {name=l9 lab=CKS}
C {lab_pin.sym} 1100 -60 0 1 {name=l10 lab=SQ}
C {lab_pin.sym} 1100 -40 0 1 {name=l11 lab=SQN}
C {lab_pin.sym} 1000 -120 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1000 120 0 0 {name=l13 lab=VSS}
C {jd_cml_buf_x1.sym} 1400 0 0 0 {name=xbuf}
C {lab_pin.sym} 1300 -60 0 0 {name=l14 lab=SQ}
C {lab_pin.sym} 1300 -40 0 0 {name=l15 lab=SQN}
C {lab_pin.sym} 1500 -60 0 1 {name=l16 lab=CK}
C {lab_pin.sym} 1500 -40 0 1 {name=l17 lab=CKN}
C {lab_pin.sym} 1300 80 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1400 -120 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1400 120 0 0 {name=l20 lab=VSS}
C {jd_cml_latch_x1.sym} 1800 0 0 0 {name=xmaster}
C {lab_pin.sym} 1700 -60 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 1700 -40 0 0 {name=l22 lab=S}
C {lab_pin.sym} 1700 20 0 0 {name=l23 lab=CKN}
C {lab_pin.sym} 1700 40 0 0 {name=l24 lab=CK}
C {lab_pin.sym} 1900 -60 0 1 {name=l25 lab=M}
C {lab_pin.sym} 1900 -40 0 1 {name=l26 lab=MN}
C {lab_pin.sym} 1700 80 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 1800 -120 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1800 120 0 0 {name=l29 lab=VSS}
C {jd_cml_latch_x1.sym} 2200 0 0 0 {name=xslave}
C {lab_pin.sym} 2100 -60 0 0 {name=l30 lab=M}
C {lab_pin.sym} 2100 -40 0 0 {name=l31 lab=MN}
C {lab_pin.sym} 2100 20 0 0 {name=l32 lab=CK}
C {lab_pin.sym} 2100 40 0 0 {name=l33 lab=CKN}
C {lab_pin.sym} 2300 -60 0 1 {name=l34 lab=S}
C {lab_pin.sym} 2300 -40 0 1 {name=l35 lab=SN}
C {lab_pin.sym} 2100 80 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 2200 -120 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 2200 120 0 0 {name=l38 lab=VSS}
C {jd_cml2cmos.sym} 2600 0 0 0 {name=xconv}
C {lab_pin.sym} 2500 -60 0 0 {name=l39 lab=S}
C {lab_pin.sym} 2500 -40 0 0 {name=l40 lab=SN}
C {lab_pin.sym} 2700 -60 0 1 {name=l41 lab=DIV}
C {lab_pin.sym} 2500 80 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 2600 -120 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2600 120 0 0 {name=l44 lab=VSS}
