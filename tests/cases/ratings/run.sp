rating cases: an inverter, a switching device on a tail, two inverters and a resistor

* supply
vdd vdd 0 1.2

* cells, the inverter's and the nest's ground as 0 and as gnd
xinv ai y vdd 0 jd_case_inv
xpair a an yp vbn 0 jd_case_pair
xnest ai yn vdd gnd jd_case_nest
xres a yr 0 jd_case_res

.control
tran 2p 1n
.endc

.end
