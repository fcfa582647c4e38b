* prio_grant: EN_IN to GRANT of PRIOB_1 against B to X of the kit's and2_1, slower edge
* REQ = 1 and A = 1, so both cells pass the input
.include $ROOT/build/extracted/sky130_fd_sc_hd__and2_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
venable en 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

xours high en grant enable vours 0 vours 0 PRIOB_1
cgrant grant 0 {load}
cenable enable 0 {load}

xkit high en 0 0 vkit vkit x sky130_fd_sc_hd__and2_1
cx x 0 {load}

.control
tran 1p 5n
let half = v(vours)[0] / 2
meas tran rise trig v(en) val=$&half rise=1 targ v(grant) val=$&half rise=1
meas tran fall trig v(en) val=$&half fall=1 targ v(grant) val=$&half fall=1
meas tran kit_rise trig v(en) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran kit_fall trig v(en) val=$&half fall=1 targ v(x) val=$&half fall=1
let delay_ps = 1e12 * (rise + fall + abs(rise - fall)) / 2
let kit_delay_ps = 1e12 * (kit_rise + kit_fall + abs(kit_rise - kit_fall)) / 2
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
