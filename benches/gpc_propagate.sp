* gpc_propagate: PH and PL to P of GPC_1 against A and B to X of the kit's and2_1, worst case
* GH and GL are held low so that G stays quiet
.include $ROOT/build/extracted/sky130_fd_sc_hd__and2_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vinput in 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* ours: PH with PL = 1, PL with PH = 1
xph 0 in 0 high gph pph vours 0 vours 0 GPC_1
xpl 0 high 0 in gpl ppl vours 0 vours 0 GPC_1
cgph gph 0 {load}
cpph pph 0 {load}
cgpl gpl 0 {load}
cppl ppl 0 {load}

* kit: A with B = 1, B with A = 1
xkit_a in high 0 0 vkit vkit xa sky130_fd_sc_hd__and2_1
xkit_b high in 0 0 vkit vkit xb sky130_fd_sc_hd__and2_1
cxa xa 0 {load}
cxb xb 0 {load}

.control
tran 1p 5n
let half = v(vours)[0] / 2
meas tran ph_rise trig v(in) val=$&half rise=1 targ v(pph) val=$&half rise=1
meas tran ph_fall trig v(in) val=$&half fall=1 targ v(pph) val=$&half fall=1
meas tran pl_rise trig v(in) val=$&half rise=1 targ v(ppl) val=$&half rise=1
meas tran pl_fall trig v(in) val=$&half fall=1 targ v(ppl) val=$&half fall=1
meas tran kit_a_rise trig v(in) val=$&half rise=1 targ v(xa) val=$&half rise=1
meas tran kit_a_fall trig v(in) val=$&half fall=1 targ v(xa) val=$&half fall=1
meas tran kit_b_rise trig v(in) val=$&half rise=1 targ v(xb) val=$&half rise=1
meas tran kit_b_fall trig v(in) val=$&half fall=1 targ v(xb) val=$&half fall=1
compose ours values ph_rise ph_fall pl_rise pl_fall
compose kit values kit_a_rise kit_a_fall kit_b_rise kit_b_fall
let delay_ps = 1e12 * vecmax(ours)
let kit_delay_ps = 1e12 * vecmax(kit)
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
