jd_cml_buf_x1 swing, tail current, delay and output levels, against the kit's buffer and inverter

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* input at data level, 1 GHz, rising at 0.5 ns + k ns; full swing where the rating run sets rating=1
.param tedge=50p rating=0
.param alow={(1 - rating) * (vdd - 0.3)}
va a 0 pulse({alow} {vdd} 0.5n {tedge} {tedge} {500p-tedge} 1n)
van an 0 pulse({vdd} {alow} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* buffer under test, its supply and ground through sense sources
vsupply vdd vdddut 0
vsense vssdut 0 0
xdut a an y yn vbn vdddut vssdut jd_cml_buf_x1

* load: the clocks of a two-latch divider and 10 fF on each output
xm qn q y yn qm qnm vbn vdd 0 jd_cml_latch_x1
xs qm qnm yn y q qn vbn vdd 0 jd_cml_latch_x1
cy y 0 10f
cyn yn 0 10f
cqm qm 0 10f
cqnm qnm 0 10f
cq q 0 10f
cqn qn 0 10f
.ic v(qm)={vdd} v(qnm)={vdd-0.3}

* the kit's sg13g2_buf_2 and sg13g2_inv_2 from a full-swing copy of A, clocking a second divider with its own bias
ikitref vdd kitref 20u
xkitbias kitref kitvbn vdd 0 jd_bias
vkita kit_a 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {500p-tedge} 1n)
vkit vdd vddkit 0
xkitbuf kit_y kit_a vddkit 0 sg13g2_buf_2
xkitinv kit_yn kit_a vddkit 0 sg13g2_inv_2
xkitm kit_qn kit_q kit_y kit_yn kit_qm kit_qnm kitvbn vdd 0 jd_cml_latch_x1
xkits kit_qm kit_qnm kit_yn kit_y kit_q kit_qn kitvbn vdd 0 jd_cml_latch_x1
ckity kit_y 0 10f
ckityn kit_yn 0 10f
ckitqm kit_qm 0 10f
ckitqnm kit_qnm 0 10f
ckitq kit_q 0 10f
ckitqn kit_qn 0 10f
.ic v(kit_qm)={vdd} v(kit_qnm)={vdd-0.3}

* resistors of a second copy, its tail off, with 200 uA drawn from Y
xres vdd vdd ry ryn 0 vdd 0 jd_cml_buf_x1
iry ry 0 200u

.control
tran 2p 10n

* currents over six whole input cycles
meas tran itail avg i(vsense) from=3.5n to=9.5n
meas tran isupply avg i(vsupply) from=3.5n to=9.5n
meas tran ikit avg i(vkit) from=3.5n to=9.5n
let itail_ua = itail * 1e6
let supply_ua = isupply * 1e6
let kit_supply_ua = ikit * 1e6

* settled output levels at the end of each input half-period, A high then low
meas tran yh find v(y) at=8.99n
meas tran ynh find v(yn) at=9.49n
meas tran yl find v(y) at=9.49n
meas tran ynl find v(yn) at=8.99n
let high_v = (yh + ynh) / 2
let low_v = (yl + ynl) / 2
let cm_v = (high_v + low_v) / 2
let swing_settled_mv = (high_v - low_v) * 1e3

* waveforms for the swing and delay figures
set wr_singlescale
set wr_vecnames
wrdata buf_x1.txt v(vdd) v(a) v(an) v(y) v(yn) v(kit_a) v(kit_y)

* terminal voltages of the buffer under test, for the MOS rating
wrdata buf_x1_mos.txt v(a) v(an) v(y) v(yn) v(vbn) v(vdddut) v(vssdut) v(xdut.t)

* load and common-mode resistance from the copy with its tail off
meas tran supply find v(vdd) at=9.5n
meas tran node_cm find v(xres.cm) at=9.5n
meas tran node_y find v(ry) at=9.5n
let rcm_ohm = (supply - node_cm) / 200e-6
let rload_ohm = (node_cm - node_y) / 200e-6
let vdd_v = supply

print itail_ua supply_ua kit_supply_ua high_v low_v cm_v swing_settled_mv rcm_ohm rload_ohm vdd_v

* rating run: the same buffer and load from complementary full-swing 30 ps edges, two cycles
alterparam rating=1
alterparam tedge=30p
reset
tran 2p 2.5n
wrdata buf_x1_mos_ramp.txt v(a) v(an) v(y) v(yn) v(vbn) v(vdddut) v(vssdut) v(xdut.t)
.endc

.end
