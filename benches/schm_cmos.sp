jd_schm_cmos thresholds, hysteresis, REFIN window, delay, supply current and device stress, the baseline of jd_schm_cmos

* supply and the largest load the datasheet offers
vdd vdd 0 {vdd}
.param cmax=1p
vlow low 0 0
vhigh high 0 {vdd}

* Build the slow run's cells alone (fast = 0) and the others alone (fast = 1), as jd_schm_bicmos's bench does, so
* that both benches take their thresholds in the same steps.
.param fast=1
.param tramp=5u
.param tedge=30p

.if (fast == 0)

* Integrate the slow circuit by gear in steps of at most 0.1 ns, the one setting tried that completes at tt, ss
* and ff with the npn13G2 self-heating on (benches/study/schmitt_slow_step.py).
.option method=gear

* slow triangle, 0 to VDD and back in 10 us, into the next cell's input
vtri tri 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)
xtri tri ytri vdd 0 jd_schm_cmos
ctri ytri 0 10f

* one period of a 1 MHz sine from 0 to VDD into 0.5 pF, then held low
bsin sin 0 v = time < 1u ? vdd / 2 - vdd / 2 * cos(2 * pi * 1e6 * time) : 0
xsin sin ysin vdd 0 jd_schm_cmos
csin ysin 0 0.5p

.else

* full-swing edges with 30 ps ramps, two 16 ns periods, into the block load, 0.5 pF and cmax
vedge edge 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 9n {vdd} {9n+tedge} 0 17n 0 {17n+tedge} {vdd} 25n {vdd} {25n+tedge} 0)
xdb edge yb vdd 0 jd_schm_cmos
xs2db yb sb snb vdd 0 jd_s2d
csb sb 0 10f
csnb snb 0 10f
xflopb qb qnb yb low high vdd 0 sg13g2_dfrbp_1
cb yb 0 10f
xd05 edge y05 vdd 0 jd_schm_cmos
c05 y05 0 0.5p
xdm edge ym vdd 0 jd_schm_cmos
cm ym 0 {cmax}

* REFIN, 400 mV peak to peak about VDD/2 at 156.25 MHz, into the block load, 0.5 pF and cmax through supply
* sense sources, held at VDD/2 after six periods
bref ref 0 v = time < 38.4n ? vdd / 2 + 0.2 * sin(2 * pi * 156.25e6 * time) : vdd / 2
vsupplyb vdd vddpwb 0
xpwb ref ypwb vddpwb 0 jd_schm_cmos
xs2dpwb ypwb spwb snpwb vdd 0 jd_s2d
cspwb spwb 0 10f
csnpwb snpwb 0 10f
xfloppwb qpwb qnpwb ypwb low high vdd 0 sg13g2_dfrbp_1
cpwb ypwb 0 10f
vsupply vdd vddpw 0
xpw ref ypw vddpw 0 jd_schm_cmos
cpw ypw 0 0.5p
vsupplym vdd vddpwm 0
xpwm ref ypwm vddpwm 0 jd_schm_cmos
cpwm ypwm 0 {cmax}

* REFIN's window at 625 MHz into the block load, each sine starting at its low point
vref_nom ref_nom 0 sin({vdd/2} 0.2 625meg 0 0 -90)
vref_pp300 ref_pp300 0 sin({vdd/2} 0.15 625meg 0 0 -90)
vref_pp800 ref_pp800 0 sin({vdd/2} 0.4 625meg 0 0 -90)
vref_low ref_low 0 sin({vdd/2-0.05} 0.2 625meg 0 0 -90)
vref_high ref_high 0 sin({vdd/2+0.05} 0.2 625meg 0 0 -90)
xw_nom ref_nom y_nom vdd 0 jd_schm_cmos
xw_pp300 ref_pp300 y_pp300 vdd 0 jd_schm_cmos
xw_pp800 ref_pp800 y_pp800 vdd 0 jd_schm_cmos
xw_low ref_low y_low vdd 0 jd_schm_cmos
xw_high ref_high y_high vdd 0 jd_schm_cmos
xs2d_nom y_nom s_nom sn_nom vdd 0 jd_s2d
xs2d_pp300 y_pp300 s_pp300 sn_pp300 vdd 0 jd_s2d
xs2d_pp800 y_pp800 s_pp800 sn_pp800 vdd 0 jd_s2d
xs2d_low y_low s_low sn_low vdd 0 jd_s2d
xs2d_high y_high s_high sn_high vdd 0 jd_s2d
cs_nom s_nom 0 10f
cs_pp300 s_pp300 0 10f
cs_pp800 s_pp800 0 10f
cs_low s_low 0 10f
cs_high s_high 0 10f
csn_nom sn_nom 0 10f
csn_pp300 sn_pp300 0 10f
csn_pp800 sn_pp800 0 10f
csn_low sn_low 0 10f
csn_high sn_high 0 10f
xflop_nom q_nom qn_nom y_nom low high vdd 0 sg13g2_dfrbp_1
xflop_pp300 q_pp300 qn_pp300 y_pp300 low high vdd 0 sg13g2_dfrbp_1
xflop_pp800 q_pp800 qn_pp800 y_pp800 low high vdd 0 sg13g2_dfrbp_1
xflop_low q_low qn_low y_low low high vdd 0 sg13g2_dfrbp_1
xflop_high q_high qn_high y_high low high vdd 0 sg13g2_dfrbp_1
cy_nom y_nom 0 10f
cy_pp300 y_pp300 0 10f
cy_pp800 y_pp800 0 10f
cy_low y_low 0 10f
cy_high y_high 0 10f

* both DC states through supply sense sources
vsupplylow vdd vddlow 0
xlow low ylow vddlow 0 jd_schm_cmos
vsupplyhigh vdd vddhigh 0
xhigh vdd yhigh vddhigh 0 jd_schm_cmos

.endif

* lone devices at the feedback devices' sizes for the threshold voltages of the hand equations, both gates swept
xvtn vtnd vtg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
vvtnd vdd vtnd 0
vvtg vtg 0 0
xvtp vtpd vtpg vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
evtpg vtpg 0 vdd vtg 1
vvtpd vtpd 0 0

.control
set wr_singlescale
set wr_vecnames

* DC states: output levels and supply currents
op
let supply_v = v(vdd)
let vdd_v = supply_v
let high_v = v(yhigh)
let low_v = v(ylow)
let idd_high_ua = i(vsupplyhigh) * 1e6
let idd_low_ua = i(vsupplylow) * 1e6
print vdd_v high_v low_v idd_high_ua idd_low_ua

* threshold voltages at 100 nA x W/L, for equations 6.1 and 6.2 with M4:M6 of 20:2 and M1:M3 of 22.4:2.4
dc vvtg 0 1.4 0.005
let supply_v = v(vdd)[0]
let vtn_i = i(vvtnd)
let vtp_i = i(vvtpd)
meas dc vtn_v when vtn_i=1.538e-6
meas dc vtp_v when vtp_i=1.846e-6
let ratio_plus = sqrt(20.0 / 2.0)
let ratio_minus = sqrt(22.4 / 2.4)
let vt_plus_hand_v = (supply_v + ratio_plus * vtn_v) / (1 + ratio_plus)
let vt_minus_hand_v = ratio_minus * (supply_v - vtp_v) / (1 + ratio_minus)
print vtn_v vtp_v vt_plus_hand_v vt_minus_hand_v

* edges, REFIN and its window: 40 ns in steps of at most 5 ps
tran 5p 40n 0 5p
meas tran isupply avg i(vsupply) from=6.4n to=38.4n
meas tran isupplyb avg i(vsupplyb) from=6.4n to=38.4n
meas tran isupplym avg i(vsupplym) from=6.4n to=38.4n
let supply_ua = isupply * 1e6
let supply_blk_ua = isupplyb * 1e6
let supply_cmax_ua = isupplym * 1e6
let half = v(vdd)[0] / 2
meas tran inrise when v(edge)=$&half rise=2
meas tran infall when v(edge)=$&half fall=2
meas tran outrise when v(y05)=$&half rise=2
meas tran outfall when v(y05)=$&half fall=2
let delay_one_rise_ps = (outrise - inrise) * 1e12
let delay_one_fall_ps = (outfall - infall) * 1e12
print supply_ua supply_blk_ua supply_cmax_ua delay_one_rise_ps delay_one_fall_ps
wrdata schm_cmos.txt v(vdd) v(edge) v(yb) v(y05) v(ym) v(ref) v(ypwb) v(ypw) v(ypwm)
wrdata schm_cmos_window.txt v(vdd) v(ref_nom) v(y_nom) v(ref_pp300) v(y_pp300) v(ref_pp800) v(y_pp800) v(ref_low) v(y_low) v(ref_high) v(y_high)
wrdata schm_cmos_nodes.txt v(vdd) v(edge) v(ref) v(yb) v(y05) v(ym) v(ypwb) v(ypw) v(ypwm) v(vddpwb) v(vddpw) v(vddpwm) v(ref_nom) v(y_nom) v(ref_pp300) v(y_pp300) v(ref_pp800) v(y_pp800) v(ref_low) v(y_low) v(ref_high) v(y_high) v(xdb.n3) v(xdb.n4) v(xdb.x) v(xdb.xb) v(xdb.xd) v(xd05.n3) v(xd05.n4) v(xd05.x) v(xd05.xb) v(xd05.xd) v(xdm.n3) v(xdm.n4) v(xdm.x) v(xdm.xb) v(xdm.xd) v(xpwb.n3) v(xpwb.n4) v(xpwb.x) v(xpwb.xb) v(xpwb.xd) v(xpw.n3) v(xpw.n4) v(xpw.x) v(xpw.xb) v(xpw.xd) v(xpwm.n3) v(xpwm.n4) v(xpwm.x) v(xpwm.xb) v(xpwm.xd) v(xw_nom.n3) v(xw_nom.n4) v(xw_nom.x) v(xw_nom.xb) v(xw_nom.xd) v(xw_pp300.n3) v(xw_pp300.n4) v(xw_pp300.x) v(xw_pp300.xb) v(xw_pp300.xd) v(xw_pp800.n3) v(xw_pp800.n4) v(xw_pp800.x) v(xw_pp800.xb) v(xw_pp800.xd) v(xw_low.n3) v(xw_low.n4) v(xw_low.x) v(xw_low.xb) v(xw_low.xd) v(xw_high.n3) v(xw_high.n4) v(xw_high.x) v(xw_high.xb) v(xw_high.xd)

* slow triangle and the 1 MHz sine alone, in steps of at most 0.1 ns
alterparam fast=0
reset
tran 1n 10.05u 0 0.1n
let half = v(vdd)[0] / 2
meas tran tri_rise find v(tri) when v(ytri)=$&half rise=1
meas tran tri_fall find v(tri) when v(ytri)=$&half fall=1
let hyst_tri_one_mv = (tri_rise - tri_fall) * 1e3
print hyst_tri_one_mv
wrdata schm_cmos_slow.txt v(vdd) v(tri) v(ytri) v(sin) v(ysin) v(xtri.n3) v(xtri.n4) v(xtri.x) v(xtri.xb) v(xtri.xd) v(xsin.n3) v(xsin.n4) v(xsin.x) v(xsin.xb) v(xsin.xd)
.endc

.end
