jd_cml_latch_x1 divide-by-two, tail node and clock-pair headroom

* corner, parameters and cells, written into the run folder for each case
.include corner.spice
.include cells.spice

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* clock at clock level, 1 GHz, rising at 0.5 ns + k ns
.param tedge=50p
vck ck 0 pulse({vdd-ckhigh-0.3} {vdd-ckhigh} 0.5n {tedge} {tedge} {500p-tedge} 1n)
vckn ckn 0 pulse({vdd-ckhigh} {vdd-ckhigh-0.3} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* clock pins through sense sources, the slave's CK on ckn
vmck ck mck 0
vmckn ckn mckn 0
vsck ckn sck 0
vsckn ck sckn 0

* master, fed back from the slave's inverted output
vmvss mvss 0 0
xmaster qn q mck mckn mq mqn vbn vdd mvss jd_cml_latch_x1

* slave
vsvss svss 0 0
xslave mq mqn sck sckn q qn vbn vdd svss jd_cml_latch_x1

* output loads
cmq mq 0 {cload}
cmqn mqn 0 {cload}
cq q 0 {cload}
cqn qn 0 {cload}

* Start the slave from a clean 1, because a symmetric operating point would leave the loop metastable.
.ic v(q)={vdd} v(qn)={vdd-0.3}

* one-finger replica of the slave's MCKN, held at its node voltages at the end of a clock-high phase
xrep rd rg rs 0 sg13_lv_nmos w=2u l=0.13u ng=1
vrepd rd 0 0
vrepg rg 0 0
vreps rs 0 0

.save all
+ @n.xmaster.xmt.nsg13_lv_nmos[vdss] @n.xmaster.xmck.nsg13_lv_nmos[vdss] @n.xmaster.xmckn.nsg13_lv_nmos[vdss]
+ @n.xslave.xmt.nsg13_lv_nmos[vdss] @n.xslave.xmck.nsg13_lv_nmos[vdss] @n.xslave.xmckn.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 1p 12.6n 0 2p
set tranplot = $curplot

* waveforms for the study's figures
set wr_singlescale
set wr_vecnames
wrdata div2.txt v(ck) v(ckn) v(mq) v(mqn) v(q) v(qn)
+ v(xmaster.t) v(xmaster.s1) v(xmaster.s2) v(xslave.t) v(xslave.s1) v(xslave.s2)
+ i(vmvss) i(vsvss) i(vmck) i(vmckn) i(vsck) i(vsckn)
+ @n.xmaster.xmt.nsg13_lv_nmos[vdss] @n.xmaster.xmck.nsg13_lv_nmos[vdss] @n.xmaster.xmckn.nsg13_lv_nmos[vdss]
+ @n.xslave.xmt.nsg13_lv_nmos[vdss] @n.xslave.xmck.nsg13_lv_nmos[vdss] @n.xslave.xmckn.nsg13_lv_nmos[vdss]

* cross-check the device's own vdss against the replica
meas tran nt find v(xslave.t) at=11.99n
meas tran ns2 find v(xslave.s2) at=11.99n
meas tran nck find v(ck) at=11.99n
meas tran own_vdss_v find @n.xslave.xmckn.nsg13_lv_nmos[vdss] at=11.99n
alter vrepd dc = ns2
alter vrepg dc = nck
alter vreps dc = nt
op
let replica_vdss_v = @n.xrep.nsg13_lv_nmos[vdss]
print replica_vdss_v
.endc

.end
