jd_refdiv_slice rail currents at DC

* supply and reference
vdd vdd 0 {vdd}

* slice with REFIN low, each rail through its own sense source
vrefinl refinl 0 0
vsupplyl vdd vddl 0
vgroundl vssl 0 0
irefl vdd irefl 20u
xlow refinl irefl divl cksl vddl vssl jd_refdiv_slice

* slice with REFIN high
vrefinh refinh 0 {vdd}
vsupplyh vdd vddh 0
vgroundh vssh 0 0
irefh vdd irefh 20u
xhigh refinh irefh divh cksh vddh vssh jd_refdiv_slice

.control
op

* current into each rail, REFIN low and high
let idd_low_ma = i(vsupplyl) * 1e3
let iss_low_ma = i(vgroundl) * 1e3
let idd_high_ma = i(vsupplyh) * 1e3
let iss_high_ma = i(vgroundh) * 1e3

* The VSS rail also returns IREF, so it carries the larger current.
let rail_low_ma = (idd_low_ma gt iss_low_ma) * idd_low_ma + (idd_low_ma le iss_low_ma) * iss_low_ma
let rail_high_ma = (idd_high_ma gt iss_high_ma) * idd_high_ma + (idd_high_ma le iss_high_ma) * iss_high_ma
let rail_ma = (rail_low_ma gt rail_high_ma) * rail_low_ma + (rail_low_ma le rail_high_ma) * rail_high_ma
let cks_low_v = v(cksl)
let cks_high_v = v(cksh)
let vbn_v = v(xlow.vbn)
print idd_low_ma
print iss_low_ma
print idd_high_ma
print iss_high_ma
print rail_ma
print cks_low_v
print cks_high_v
print vbn_v
.endc

.end
