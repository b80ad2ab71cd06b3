jd_cml_latch_x1 master-slave pair as a divide-by-two, at 1 GHz and at its top clock rate

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* clock at clock level, 1 GHz, rising at 0.5 ns + k ns
.param tedge=50p
vck ck 0 pulse({vdd-0.5} {vdd-0.2} 0.5n {tedge} {tedge} {500p-tedge} 1n)
vckn ckn 0 pulse({vdd-0.2} {vdd-0.5} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* divider under test, each latch's ground through its own sense source
* The slave is transparent while CK is low, so Q follows the falling crossing of V(CK) - V(CKN).
vsupply vdd vdddut 0
vsensem vssm 0 0
vsenses vsss 0 0
xm qn q ck ckn qm qnm vbn vdddut vssm jd_cml_latch_x1
xs qm qnm ckn ck q qn vbn vdddut vsss jd_cml_latch_x1
cqm qm 0 10f
cqnm qnm 0 10f
cq q 0 10f
cqn qn 0 10f

* second divider with its own bias, clocked at the highest rate in 0.5 GHz steps that divides at tt and ss
.param ftop=2.5g
.param ptop={1/ftop}
.param tedgetop={ptop/10}
vcktop cktop 0 pulse({vdd-0.5} {vdd-0.2} 0.5n {tedgetop} {tedgetop} {ptop/2-tedgetop} {ptop})
vckntop ckntop 0 pulse({vdd-0.2} {vdd-0.5} 0.5n {tedgetop} {tedgetop} {ptop/2-tedgetop} {ptop})
ireftop vdd ireftop 20u
xbiastop ireftop vbntop vdd 0 jd_bias
xmtop qntop qtop cktop ckntop qmtop qnmtop vbntop vdd 0 jd_cml_latch_x1
xstop qmtop qnmtop ckntop cktop qtop qntop vbntop vdd 0 jd_cml_latch_x1
cqmtop qmtop 0 10f
cqnmtop qnmtop 0 10f
cqtop qtop 0 10f
cqntop qntop 0 10f

* Start both masters from a defined state, because a balanced operating point leaves the first toggles to chance.
.ic v(qm)={vdd} v(qnm)={vdd-0.3} v(qmtop)={vdd} v(qnmtop)={vdd-0.3}

.control
tran 2p 14n

* tail nodes and currents over ten whole clock cycles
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

* settled tail nodes at the end of each clock half-period
let tail_settled_v = 10
let sample = 3.99n
while sample lt 13.5n
  meas tran settled_master find v(xm.t) at=$&sample
  meas tran settled_slave find v(xs.t) at=$&sample
  let tail_settled_v = (settled_master lt tail_settled_v) * settled_master + (settled_master ge tail_settled_v) * tail_settled_v
  let tail_settled_v = (settled_slave lt tail_settled_v) * settled_slave + (settled_slave ge tail_settled_v) * tail_settled_v
  let sample = sample + 0.5n
end

* waveforms for the division, swing and delay figures
set wr_singlescale
set wr_vecnames
wrdata latch_x1_div2.txt v(ck) v(ckn) v(q) v(qn) v(cktop) v(ckntop) v(qtop) v(qntop)

print tail_master_v tail_slave_v tail_v tail_min_v tail_settled_v
print itail_master_ua itail_slave_ua itail_ua supply_ua
.endc

.end
