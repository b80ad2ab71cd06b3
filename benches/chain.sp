jd_s2d into jd_cml_buf_x1 clocking a two-latch divider, from a full-swing square wave at 1 GHz

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* full-swing input, 1 GHz, rising at 0.5 ns + k ns
.param tedge=50p
va a 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* converter, buffer and divider, each latch's ground through its own sense source
vsupply vdd vddchain 0
xs2d a y yn vddchain 0 jd_s2d
xbuf y yn ck ckn vbn vddchain 0 jd_cml_buf_x1
vsensem vssm 0 0
vsenses vsss 0 0
xm qn q ck ckn qm qnm vbn vddchain vssm jd_cml_latch_x1
xs qm qnm ckn ck q qn vbn vddchain vsss jd_cml_latch_x1
cqm qm 0 10f
cqnm qnm 0 10f
cq q 0 10f
cqn qn 0 10f

* Start the master from a defined state, because a balanced operating point leaves the first toggles to chance.
.ic v(qm)={vdd} v(qnm)={vdd-0.3}

.control
tran 2p 14n

* tail nodes and currents of both latches over ten whole input cycles
meas tran tail_master_v avg v(xm.t) from=3.5n to=13.5n
meas tran tail_slave_v avg v(xs.t) from=3.5n to=13.5n
meas tran tail_min_master_v min v(xm.t) from=3.5n to=13.5n
meas tran tail_min_slave_v min v(xs.t) from=3.5n to=13.5n
meas tran itail_master avg i(vsensem) from=3.5n to=13.5n
meas tran itail_slave avg i(vsenses) from=3.5n to=13.5n
meas tran isupply avg i(vsupply) from=3.5n to=13.5n
let tail_v = (tail_master_v lt tail_slave_v) * tail_master_v + (tail_master_v ge tail_slave_v) * tail_slave_v
let tail_min_v = (tail_min_master_v lt tail_min_slave_v) * tail_min_master_v + (tail_min_master_v ge tail_min_slave_v) * tail_min_slave_v
let itail_master_ua = itail_master * 1e6
let itail_slave_ua = itail_slave * 1e6
let itail_ua = (itail_master_ua lt itail_slave_ua) * itail_master_ua + (itail_master_ua ge itail_slave_ua) * itail_slave_ua
let supply_ua = isupply * 1e6

* clock levels at the end of each clock half-period
meas tran ckh find v(ck) at=8.99n
meas tran ckl find v(ck) at=9.49n
let clock_high_v = ckh
let clock_low_v = ckl

* waveforms for the division and swing figures
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(ck) v(ckn) v(q) v(qn)

print tail_v tail_min_v itail_ua supply_ua clock_high_v clock_low_v
.endc

.end
