jd_cml_latch_x1 swing, tail current, clock-to-output delay and stack headroom

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* clock at clock level, 1 GHz, rising at 0.5 ns + k ns
.param tedge=50p
vck ck 0 pulse({vdd-0.5} {vdd-0.2} 0.5n {tedge} {tedge} {500p-tedge} 1n)
vckn ckn 0 pulse({vdd-0.2} {vdd-0.5} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* data at data level, changing in the middle of every clock-low phase
vd d 0 pulse({vdd-0.3} {vdd} 1.25n {tedge} {tedge} {1n-tedge} 2n)
vdn dn 0 pulse({vdd} {vdd-0.3} 1.25n {tedge} {tedge} {1n-tedge} 2n)

* cell under test, its supply and ground through sense sources
vsupply vdd vdddut 0
vsense vssdut 0 0
xdut d dn ck ckn q qn vbn vdddut vssdut jd_cml_latch_x1

* load: a second latch's data input and 10 fF on each output
xload q qn ckn ck q2 qn2 vbn vdd 0 jd_cml_latch_x1
cq q 0 10f
cqn qn 0 10f
cq2 q2 0 10f
cqn2 qn2 0 10f

* load resistors of a third copy, its tail off, each drawing 200 uA
xres vdd vdd vdd vdd rq rqn 0 vdd 0 jd_cml_latch_x1
irq rq 0 200u
irqn rqn 0 200u

* one-finger replicas of the tail, clock and switching devices, held at sampled node voltages
xreptail rtd rtg 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vreptaild rtd 0 0
vreptailg rtg 0 0
xrepclock rcd rcg rcs 0 sg13_lv_nmos w=2u l=0.13u ng=1
vrepclockd rcd 0 0
vrepclockg rcg 0 0
vrepclocks rcs 0 0
xrepswitch rsd rsg rss 0 sg13_lv_nmos w=2u l=0.13u ng=1
vrepswitchd rsd 0 0
vrepswitchg rsg 0 0
vrepswitchs rss 0 0

.control
tran 5p 10n
set tranplot = $curplot

* currents and tail node over six whole clock cycles
meas tran itail avg i(vsense) from=3.5n to=9.5n
meas tran isupply avg i(vsupply) from=3.5n to=9.5n
meas tran tail_v avg v(xdut.t) from=3.5n to=9.5n
meas tran tail_min_v min v(xdut.t) from=3.5n to=9.5n
let itail_ua = itail * 1e6
let supply_ua = isupply * 1e6

* data-pair source at the end of the transparent phase, data high then low
meas tran src_high_v find v(xdut.s1) at=7.99n
meas tran src_low_v find v(xdut.s1) at=8.99n
let src_v = (src_high_v + src_low_v) / 2

* settled levels at the end of each transparent phase
meas tran qh find v(q) at=7.99n
meas tran qnh find v(qn) at=7.99n
meas tran ql find v(q) at=8.99n
meas tran qnl find v(qn) at=8.99n
let swing_settled_mv = ((qh - qnh) - (ql - qnl)) / 2 * 1e3
let q_high_v = (qh + qnl) / 2
let q_low_v = (ql + qnh) / 2

* waveforms for the swing and delay figures
set wr_singlescale
set wr_vecnames
wrdata latch_x1.txt v(ck) v(ckn) v(q) v(qn)

* stack headroom at the ends of the transparent and hold phases, both data values
let headroom_tail_v = 10
let headroom_clock_v = 10
let headroom_switch_v = 10
let clock_vds_v = 10
foreach sample 7.99n 8.49n 8.99n 9.49n
  setplot $tranplot
  meas tran nt find v(xdut.t) at=$sample
  meas tran ns1 find v(xdut.s1) at=$sample
  meas tran ns2 find v(xdut.s2) at=$sample
  meas tran nck find v(ck) at=$sample
  meas tran nckn find v(ckn) at=$sample
  meas tran nd find v(d) at=$sample
  meas tran ndn find v(dn) at=$sample
  meas tran nq find v(q) at=$sample
  meas tran nqn find v(qn) at=$sample
  meas tran nbias find v(vbn) at=$sample
  let open = nck gt nckn
  let clockgate = open * nck + (1 - open) * nckn
  let source = open * ns1 + (1 - open) * ns2
  let gatea = open * nd + (1 - open) * nq
  let gateb = open * ndn + (1 - open) * nqn
  let switchgate = (gatea gt gateb) * gatea + (gatea le gateb) * gateb
  let switchdrain = (nq lt nqn) * nq + (nq ge nqn) * nqn
  let vds = source - nt
  let clock_vds_v = (vds lt clock_vds_v) * vds + (vds ge clock_vds_v) * clock_vds_v
  alter vreptaild dc = nt
  alter vreptailg dc = nbias
  alter vrepclockd dc = source
  alter vrepclockg dc = clockgate
  alter vrepclocks dc = nt
  alter vrepswitchd dc = switchdrain
  alter vrepswitchg dc = switchgate
  alter vrepswitchs dc = source
  op
  let satail = @n.xreptail.nsg13_lv_nmos[vdss]
  let saclock = @n.xrepclock.nsg13_lv_nmos[vdss]
  let saswitch = @n.xrepswitch.nsg13_lv_nmos[vdss]
  set opplot = $curplot
  setplot $tranplot
  let tail = nt - {$opplot}.satail
  let clock = source - nt - {$opplot}.saclock
  let switch = switchdrain - source - {$opplot}.saswitch
  let headroom_tail_v = (tail lt headroom_tail_v) * tail + (tail ge headroom_tail_v) * headroom_tail_v
  let headroom_clock_v = (clock lt headroom_clock_v) * clock + (clock ge headroom_clock_v) * headroom_clock_v
  let headroom_switch_v = (switch lt headroom_switch_v) * switch + (switch ge headroom_switch_v) * headroom_switch_v
end
let headroom_v = headroom_tail_v
let headroom_v = (headroom_clock_v lt headroom_v) * headroom_clock_v + (headroom_clock_v ge headroom_v) * headroom_v
let headroom_v = (headroom_switch_v lt headroom_v) * headroom_switch_v + (headroom_switch_v ge headroom_v) * headroom_v

* load resistance from the copy with its tail off
meas tran supply find v(vdd) at=9.5n
meas tran resq find v(rq) at=9.5n
meas tran resqn find v(rqn) at=9.5n
let rload_ohm = (supply - resq) / 200e-6
let rload_n_ohm = (supply - resqn) / 200e-6
let switch_vgs_v = supply - src_v

print itail_ua supply_ua tail_v tail_min_v src_v swing_settled_mv q_high_v q_low_v
print clock_vds_v switch_vgs_v
print headroom_v headroom_tail_v headroom_clock_v headroom_switch_v rload_ohm rload_n_ohm
.endc

.end
