jd_s2d skew and delay into the buffer's input, against the kit's buffer and inverter

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* full-swing input, 1 GHz, rising at 0.5 ns + k ns
.param tedge=50p
va a 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* cell under test through a supply sense source, loaded by a buffer clocking a divider
vsupply vdd vdddut 0
xdut a y yn vdddut 0 jd_s2d
xbuf y yn ck ckn vbn vdd 0 jd_cml_buf_x1
xm qn q ck ckn qm qnm vbn vdd 0 jd_cml_latch_x1
xs qm qnm ckn ck q qn vbn vdd 0 jd_cml_latch_x1
cqm qm 0 10f
cqnm qnm 0 10f
cq q 0 10f
cqn qn 0 10f
cck ck 0 10f
cckn ckn 0 10f
.ic v(qm)={vdd} v(qnm)={vdd-0.3}

* the kit's sg13g2_buf_2 and sg13g2_inv_2 on the same input, with the same load and its own bias
ikitref vdd kitref 20u
xkitbias kitref kitvbn vdd 0 jd_bias
vkit vdd vddkit 0
xkitbuf kit_y a vddkit 0 sg13g2_buf_2
xkitinv kit_yn a vddkit 0 sg13g2_inv_2
xkitload kit_y kit_yn kit_ck kit_ckn kitvbn vdd 0 jd_cml_buf_x1
xkitm kit_qn kit_q kit_ck kit_ckn kit_qm kit_qnm kitvbn vdd 0 jd_cml_latch_x1
xkits kit_qm kit_qnm kit_ckn kit_ck kit_q kit_qn kitvbn vdd 0 jd_cml_latch_x1
ckitqm kit_qm 0 10f
ckitqnm kit_qnm 0 10f
ckitq kit_q 0 10f
ckitqn kit_qn 0 10f
ckitck kit_ck 0 10f
ckitckn kit_ckn 0 10f
.ic v(kit_qm)={vdd} v(kit_qnm)={vdd-0.3}

.control
tran 2p 10n

* supply currents over six whole input cycles
meas tran isupply avg i(vsupply) from=3.5n to=9.5n
meas tran ikit avg i(vkit) from=3.5n to=9.5n
let supply_ua = isupply * 1e6
let kit_supply_ua = ikit * 1e6

* skew of one rising and one falling input edge by ngspice, for the cross-check
let half = v(vdd)[0] / 2
meas tran yrise when v(y)=$&half rise=8
meas tran ynfall when v(yn)=$&half fall=8
meas tran yfall when v(y)=$&half fall=8
meas tran ynrise when v(yn)=$&half rise=8
let skew_one_rise_ps = abs(yrise - ynfall) * 1e12
let skew_one_fall_ps = abs(yfall - ynrise) * 1e12

* waveforms for the skew and delay figures
set wr_singlescale
set wr_vecnames
wrdata s2d.txt v(vdd) v(a) v(y) v(yn) v(kit_y) v(kit_yn)

* terminal voltages of the cell under test, for the MOS rating
wrdata s2d_mos.txt v(a) v(y) v(yn) v(vdddut) v(xdut.ab)

print supply_ua kit_supply_ua skew_one_rise_ps skew_one_fall_ps

* rating run: the same cell and load from 30 ps input edges, two cycles
alterparam tedge=30p
reset
tran 2p 2.5n
wrdata s2d_mos_ramp.txt v(a) v(y) v(yn) v(vdddut) v(xdut.ab)
.endc

.end
