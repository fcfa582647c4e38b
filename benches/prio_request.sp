* prio_request: REQ to EN_OUT of PRIOB_1 against A_N to X of the kit's and2b_1, slower edge
* EN_IN = 1 and B = 1, so both cells invert the input
.include $ROOT/build/extracted/sky130_fd_sc_hd__and2b_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vrequest req 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

xours req high grant enable vours 0 vours 0 PRIOB_1
cgrant grant 0 {load}
cenable enable 0 {load}

xkit req high 0 0 vkit vkit x sky130_fd_sc_hd__and2b_1
cx x 0 {load}

.control
tran 1p 5n
let half = v(vours)[0] / 2
meas tran rise trig v(req) val=$&half rise=1 targ v(enable) val=$&half fall=1
meas tran fall trig v(req) val=$&half fall=1 targ v(enable) val=$&half rise=1
meas tran kit_rise trig v(req) val=$&half rise=1 targ v(x) val=$&half fall=1
meas tran kit_fall trig v(req) val=$&half fall=1 targ v(x) val=$&half rise=1
let delay_ps = 1e12 * (rise + fall + abs(rise - fall)) / 2
let kit_delay_ps = 1e12 * (kit_rise + kit_fall + abs(kit_rise - kit_fall)) / 2
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
