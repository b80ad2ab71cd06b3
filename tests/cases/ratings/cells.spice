* hand-written cells for the rating tests

* inverter, one device line continued
.subckt jd_case_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u
+ w=2u l=0.13u pre_layout=0
Cw0 A Y 2.1e-16
Rfloat0 net_1_2_3 0 1e15
.ends jd_case_inv

* switching device on a tail, with a load resistor
.subckt jd_case_pair A AN Y VBN VSS
X0 Y A t VSS sg13_lv_nmos w=2u l=0.13u
X1 t VBN VSS VSS sg13_lv_nmos w=2u l=0.5u
X2 cm Y VSS rppd l=5.535u w=1u
Cw0 t VSS 1e-15
.ends jd_case_pair

* two inverters in a row
.subckt jd_case_nest A Y VDD VSS
X0 A mid VDD VSS jd_case_inv
X1 mid Y VDD VSS jd_case_inv
.ends jd_case_nest

* resistor alone
.subckt jd_case_res A Y VSS
X0 A Y VSS rppd l=7.51u w=0.5u
R1 Y VSS 1k
Cw0 A VSS 1e-16
.ends jd_case_res
