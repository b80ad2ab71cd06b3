jd_cml_buf_x1 rating case

* supply and bias
vdd vdd 0 {vdd}
vbn vbn 0 0.45

* buffer under test, its supply and ground through sense sources
vsupply vdd vdddut 0
vsense vssdut 0 0
xdut a an y yn vbn vdddut vssdut jd_cml_buf_x1

.end
