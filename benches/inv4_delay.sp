* inv4_delay: A to Y of INV_4 against A to Y of the kit's inv_4, slower edge
* the load is four times that of the _1 rows
.include $ROOT/build/extracted/sky130_fd_sc_hd__inv_4.spice
.param load = 20f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vinput a 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

xours a y vours 0 vours 0 INV_4
cours y 0 {load}

xkit a 0 0 vkit vkit ykit sky130_fd_sc_hd__inv_4
ckit ykit 0 {load}

.control
tran 1p 7n
let half = v(vours)[0] / 2
meas tran rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran kit_rise trig v(a) val=$&half fall=1 targ v(ykit) val=$&half rise=1
meas tran kit_fall trig v(a) val=$&half rise=1 targ v(ykit) val=$&half fall=1
let delay_ps = 1e12 * (rise + fall + abs(rise - fall)) / 2
let kit_delay_ps = 1e12 * (kit_rise + kit_fall + abs(kit_rise - kit_fall)) / 2
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
