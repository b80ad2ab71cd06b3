jd_cml2cmos rating case

* supply and bias
vdd vdd 0 {vdd}
vbn vbn 0 0.45

* converter under test through a supply sense source
vsupply vdd vdddut 0
xdut a an y vbn vdddut 0 jd_cml2cmos

.end
