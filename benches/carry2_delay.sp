* carry2_delay: CI to CON of CARRYN_2 against C to X of the kit's maj3_2, slower edge
* A = 1 and B = 0, so both cells pass CI; the load is four times that of the _1 rows
.include $ROOT/build/extracted/sky130_fd_sc_hd__maj3_2.spice
.param load = 20f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vcarry ci 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

xours high 0 ci con vours 0 vours 0 CARRYN_2
cours con 0 {load}

xkit high 0 ci 0 0 vkit vkit x sky130_fd_sc_hd__maj3_2
ckit x 0 {load}

.control
tran 1p 7n
let half = v(vours)[0] / 2
meas tran rise trig v(ci) val=$&half fall=1 targ v(con) val=$&half rise=1
meas tran fall trig v(ci) val=$&half rise=1 targ v(con) val=$&half fall=1
meas tran kit_rise trig v(ci) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran kit_fall trig v(ci) val=$&half fall=1 targ v(x) val=$&half fall=1
let delay_ps = 1e12 * (rise + fall + abs(rise - fall)) / 2
let kit_delay_ps = 1e12 * (kit_rise + kit_fall + abs(kit_rise - kit_fall)) / 2
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
