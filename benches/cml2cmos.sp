jd_cml2cmos output levels, delay and supply current at 1 GHz, against the kit's buffer

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref vbn vdd 0 jd_bias

* input at data level with a 200 mV single-ended swing, 1 GHz, rising at 0.5 ns + k ns
.param tedge=50p
va a 0 pulse({vdd-0.2} {vdd} 0.5n {tedge} {tedge} {500p-tedge} 1n)
van an 0 pulse({vdd} {vdd-0.2} 0.5n {tedge} {tedge} {500p-tedge} 1n)

* converter under test through a supply sense source
* Load it with the retiming flop's D, its clock held low, and 10 fF of wiring.
vsupply vdd vdddut 0
xdut a an y vbn vdddut 0 jd_cml2cmos
xflop fq fqn 0 y vdd vdd 0 sg13g2_dfrbp_1
cy y 0 10f

* the kit's sg13g2_buf_1 driving the same load from a full-swing copy of A
vkita kit_a 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {500p-tedge} 1n)
vkit vdd vddkit 0
xkit kit_y kit_a vddkit 0 sg13g2_buf_1
xkitflop kfq kfqn 0 kit_y vdd vdd 0 sg13g2_dfrbp_1
ckity kit_y 0 10f

* a second converter for the DC sweep of its differential input about the data-level common mode
vdiff diff 0 0
eadc adc 0 vol='vdd - 0.1 + v(diff) / 2'
eandc andc 0 vol='vdd - 0.1 - v(diff) / 2'
xdc adc andc ydc vbn vdd 0 jd_cml2cmos

.control
tran 2p 10n

* supply currents over six whole input cycles
meas tran isupply avg i(vsupply) from=3.5n to=9.5n
meas tran ikit avg i(vkit) from=3.5n to=9.5n
let supply_ua = isupply * 1e6
let kit_supply_ua = ikit * 1e6

* delay of one rising and one falling input edge by ngspice, for the cross-check
let half = v(vdd)[0] / 2
meas tran inrise when v(a)=v(an) rise=6
meas tran infall when v(a)=v(an) fall=6
meas tran outrise when v(y)=$&half rise=6
meas tran outfall when v(y)=$&half fall=6
let delay_one_rise_ps = (outrise - inrise) * 1e12
let delay_one_fall_ps = (outfall - infall) * 1e12

* waveforms for the level and delay figures
set wr_singlescale
set wr_vecnames
wrdata cml2cmos.txt v(vdd) v(a) v(an) v(y) v(kit_a) v(kit_y)
print supply_ua kit_supply_ua delay_one_rise_ps delay_one_fall_ps

* terminal voltages of the converter under test, for the MOS rating
wrdata cml2cmos_mos.txt v(a) v(an) v(y) v(vbn) v(vdddut) v(xdut.t1) v(xdut.t2) v(xdut.b) v(xdut.bn)
+ v(xdut.pd) v(xdut.out) v(xdut.x)

* DC levels at the ends of a 200 mV differential sweep, and the input offset at VDD / 2
dc vdiff -0.2 0.2 0.002
let supply_v = v(vdd)[0]
let vol_dc_pct = v(ydc)[0] / supply_v * 100
let voh_dc_pct = v(ydc)[length(v(ydc)) - 1] / supply_v * 100
let half_v = supply_v / 2
meas dc offset_v when v(ydc)=$&half_v cross=1
let offset_mv = offset_v * 1e3
print vol_dc_pct voh_dc_pct offset_mv
.endc

.end
