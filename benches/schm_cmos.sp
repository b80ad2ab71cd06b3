jd_schm_cmos thresholds, hysteresis, delay and supply current, the baseline of jd_schm_bicmos

* supply
vdd vdd 0 {vdd}

* slow triangle, 0 to VDD and back in 1 us, into the next cell's input
.param tramp=0.5u
vtri tri 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)
xtri tri ytri vdd 0 jd_schm_cmos
ctri ytri 0 10f

* 1 MHz sine from 0 to VDD into 0.5 pF, starting at its low point
vsin sin 0 sin({vdd/2} {vdd/2} 1meg 0 0 -90)
xsin sin ysin vdd 0 jd_schm_cmos
csin ysin 0 0.5p

* full-swing edges with 50 ps ramps, two 16 ns periods, into 0.5, 1 and 5 pF
.param tedge=50p
vedge edge 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 9n {vdd} {9n+tedge} 0 17n 0 {17n+tedge} {vdd} 25n {vdd} {25n+tedge} 0)
xd05 edge y05 vdd 0 jd_schm_cmos
c05 y05 0 0.5p
xd1 edge y1 vdd 0 jd_schm_cmos
c1 y1 0 1p
xd5 edge y5 vdd 0 jd_schm_cmos
c5 y5 0 5p

* REFIN, 400 mV peak to peak about VDD/2 at 156.25 MHz, into 0.5, 1 and 5 pF through supply sense sources
* Hold REFIN at VDD/2 after six periods, so that the slow runs below are not stepped at its edges.
bref ref 0 v = time < 38.4n ? vdd / 2 + 0.2 * sin(2 * pi * 156.25e6 * time) : vdd / 2
vsupply vdd vddpw 0
xpw ref ypw vddpw 0 jd_schm_cmos
cpw ypw 0 0.5p
vsupply1 vdd vddpw1 0
xpw1 ref ypw1 vddpw1 0 jd_schm_cmos
cpw1 ypw1 0 1p
vsupply5 vdd vddpw5 0
xpw5 ref ypw5 vddpw5 0 jd_schm_cmos
cpw5 ypw5 0 5p

* both DC states through supply sense sources
vlow low 0 0
vsupplylow vdd vddlow 0
xlow low ylow vddlow 0 jd_schm_cmos
vsupplyhigh vdd vddhigh 0
xhigh vdd yhigh vddhigh 0 jd_schm_cmos

* lone devices at the core's sizes for the threshold voltages of the hand equations, both gates swept by vvtg
xvtn vtnd vtg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
vvtnd vdd vtnd 0
vvtg vtg 0 0
xvtp vtpd vtpg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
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

* threshold voltages at 100 nA x W/L, for equations 6.1 and 6.2
dc vvtg 0 1.4 0.005
let supply_v = v(vdd)[0]
let vtn_i = i(vvtnd)
let vtp_i = i(vvtpd)
meas dc vtn_v when vtn_i=1.54e-6
meas dc vtp_v when vtp_i=1.54e-6
let ratio_plus = sqrt(8.0 / 2.0)
let ratio_minus = sqrt(11.2 / 2.0)
let vt_plus_hand_v = (supply_v + ratio_plus * vtn_v) / (1 + ratio_plus)
let vt_minus_hand_v = ratio_minus * (supply_v - vtp_v) / (1 + ratio_minus)
print vtn_v vtp_v vt_plus_hand_v vt_minus_hand_v

* edges and REFIN: 40 ns in steps of at most 10 ps
tran 10p 40n 0 10p
meas tran isupply avg i(vsupply) from=6.4n to=38.4n
meas tran isupply1 avg i(vsupply1) from=6.4n to=38.4n
meas tran isupply5 avg i(vsupply5) from=6.4n to=38.4n
let supply_ua = isupply * 1e6
let supply_1p_ua = isupply1 * 1e6
let supply_5p_ua = isupply5 * 1e6
let half = v(vdd)[0] / 2
meas tran inrise when v(edge)=$&half rise=2
meas tran infall when v(edge)=$&half fall=2
meas tran outrise when v(y05)=$&half rise=2
meas tran outfall when v(y05)=$&half fall=2
let delay_one_rise_ps = (outrise - inrise) * 1e12
let delay_one_fall_ps = (outfall - infall) * 1e12
print supply_ua supply_1p_ua supply_5p_ua delay_one_rise_ps delay_one_fall_ps
wrdata schm_cmos.txt v(vdd) v(edge) v(y05) v(y1) v(y5) v(ref) v(ypw) v(ypw1) v(ypw5)

* slow triangle and one period of the 1 MHz sine, in steps of at most 50 ps
tran 0.5n 1.05u 0 50p
let half = v(vdd)[0] / 2
meas tran tri_rise find v(tri) when v(ytri)=$&half rise=1
meas tran tri_fall find v(tri) when v(ytri)=$&half fall=1
let hyst_tri_one_mv = (tri_rise - tri_fall) * 1e3
print hyst_tri_one_mv
wrdata schm_cmos_slow.txt v(vdd) v(tri) v(ytri) v(sin) v(ysin)
.endc

.end
