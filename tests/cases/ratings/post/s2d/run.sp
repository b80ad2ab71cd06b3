jd_s2d rating case

* supply
vdd vdd 0 {vdd}

* cell under test through a supply sense source
vsupply vdd vdddut 0
xdut a y yn vdddut 0 jd_s2d

.end
