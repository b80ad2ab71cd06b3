jd_bias tail current

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* cell under test
xbias iref vbn vdd 0 jd_bias

* one x1 tail device as load
* Hold the drain at 0.30 V, the tail node voltage in the latch stack budget.
xtail tail vbn 0 0 sg13_lv_nmos w=20u l=0.5u ng=10 m=1
vtail tail 0 0.30

.control
op
let itail_ua = -i(vtail) * 1e6
let vbn_v = v(vbn)
print itail_ua
print vbn_v
.endc

.end
