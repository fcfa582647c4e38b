* inc_sum: CI to S of INCB_1 against B to SUM of the kit's ha_1, slowest edge over A = 0 and A = 1
.include $ROOT/build/extracted/sky130_fd_sc_hd__ha_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vcarry ci 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* ours with A = 0 and A = 1
xours0 0 ci s0 co0 vours 0 vours 0 INCB_1
xours1 high ci s1 co1 vours 0 vours 0 INCB_1
cs0 s0 0 {load}
cco0 co0 0 {load}
cs1 s1 0 {load}
cco1 co1 0 {load}

* kit with A = 0 and A = 1
xkit0 0 ci 0 0 vkit vkit cout0 sum0 sky130_fd_sc_hd__ha_1
xkit1 high ci 0 0 vkit vkit cout1 sum1 sky130_fd_sc_hd__ha_1
csum0 sum0 0 {load}
ccout0 cout0 0 {load}
csum1 sum1 0 {load}
ccout1 cout1 0 {load}

.control
tran 1p 5n
let half = v(vours)[0] / 2
meas tran a0_rise trig v(ci) val=$&half rise=1 targ v(s0) val=$&half rise=1
meas tran a0_fall trig v(ci) val=$&half fall=1 targ v(s0) val=$&half fall=1
meas tran a1_rise trig v(ci) val=$&half rise=1 targ v(s1) val=$&half fall=1
meas tran a1_fall trig v(ci) val=$&half fall=1 targ v(s1) val=$&half rise=1
meas tran kit_a0_rise trig v(ci) val=$&half rise=1 targ v(sum0) val=$&half rise=1
meas tran kit_a0_fall trig v(ci) val=$&half fall=1 targ v(sum0) val=$&half fall=1
meas tran kit_a1_rise trig v(ci) val=$&half rise=1 targ v(sum1) val=$&half fall=1
meas tran kit_a1_fall trig v(ci) val=$&half fall=1 targ v(sum1) val=$&half rise=1
compose ours values a0_rise a0_fall a1_rise a1_fall
compose kit values kit_a0_rise kit_a0_fall kit_a1_rise kit_a1_fall
let delay_ps = 1e12 * vecmax(ours)
let kit_delay_ps = 1e12 * vecmax(kit)
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
