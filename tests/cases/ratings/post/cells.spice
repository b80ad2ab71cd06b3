* hand-written chain cells for the post tests

* jd_s2d: inverter into a driver for Y, transmission gate for YN
.subckt jd_s2d A Y YN VDD VSS
X0 ab A VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X1 ab A VDD VDD sg13_lv_pmos w=3u l=0.13u
X2 Y ab VSS VSS sg13_lv_nmos w=2u l=0.13u
X3 Y ab VDD VDD sg13_lv_pmos w=4u l=0.13u
X4 YN VDD ab VSS sg13_lv_nmos w=0.8u l=0.13u
X5 YN VSS ab VDD sg13_lv_pmos w=2u l=0.13u
.ends jd_s2d

* jd_cml_buf_x1: one pair, its tail and the loads
.subckt jd_cml_buf_x1 A AN Y YN VBN VDD VSS
X0 YN A t VSS sg13_lv_nmos w=2u l=0.13u
X1 Y AN t VSS sg13_lv_nmos w=2u l=0.13u
X2 t VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
X3 cm Y VSS rppd l=5.535u w=1u
X4 VDD cm VSS rppd l=4.36u w=2u
X5 YN cm VSS rppd l=5.535u w=1u
.ends jd_cml_buf_x1

* jd_cml2cmos: input pair, its tail and an output inverter
.subckt jd_cml2cmos A AN Y VBN VDD VSS
X0 b A t1 VSS sg13_lv_nmos w=2u l=0.13u
X1 bn AN t1 VSS sg13_lv_nmos w=2u l=0.13u
X2 t1 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
X3 x bn VDD VDD sg13_lv_pmos w=2u l=0.13u
X4 Y x VDD VDD sg13_lv_pmos w=2u l=0.13u
X5 Y x VSS VSS sg13_lv_nmos w=1u l=0.13u
X6 cm b VSS rppd l=5.565u w=0.5u
.ends jd_cml2cmos
