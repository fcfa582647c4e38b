* gpc_generate: PH, GL and GH to G of GPC_1 against A1, A2 and B1 to X of the kit's a21o_1, worst case
* PL is held low so that P stays quiet
.include $ROOT/build/extracted/sky130_fd_sc_hd__a21o_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vinput in 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* ours: PH, GL, then GH with PH = 0 and PH = 1
xph 0 in high 0 gph pph vours 0 vours 0 GPC_1
xgl 0 high in 0 ggl pgl vours 0 vours 0 GPC_1
xgh0 in 0 0 0 ggh0 pgh0 vours 0 vours 0 GPC_1
xgh1 in high 0 0 ggh1 pgh1 vours 0 vours 0 GPC_1
cgph gph 0 {load}
cpph pph 0 {load}
cggl ggl 0 {load}
cpgl pgl 0 {load}
cggh0 ggh0 0 {load}
cpgh0 pgh0 0 {load}
cggh1 ggh1 0 {load}
cpgh1 pgh1 0 {load}

* kit: A1, A2, then B1 with A1 = 0 and A1 = 1
xkit_a1 in high 0 0 0 vkit vkit xa1 sky130_fd_sc_hd__a21o_1
xkit_a2 high in 0 0 0 vkit vkit xa2 sky130_fd_sc_hd__a21o_1
xkit_b0 0 0 in 0 0 vkit vkit xb0 sky130_fd_sc_hd__a21o_1
xkit_b1 high 0 in 0 0 vkit vkit xb1 sky130_fd_sc_hd__a21o_1
cxa1 xa1 0 {load}
cxa2 xa2 0 {load}
cxb0 xb0 0 {load}
cxb1 xb1 0 {load}

.control
tran 1p 5n
let half = v(vours)[0] / 2
meas tran ph_rise trig v(in) val=$&half rise=1 targ v(gph) val=$&half rise=1
meas tran ph_fall trig v(in) val=$&half fall=1 targ v(gph) val=$&half fall=1
meas tran gl_rise trig v(in) val=$&half rise=1 targ v(ggl) val=$&half rise=1
meas tran gl_fall trig v(in) val=$&half fall=1 targ v(ggl) val=$&half fall=1
meas tran gh0_rise trig v(in) val=$&half rise=1 targ v(ggh0) val=$&half rise=1
meas tran gh0_fall trig v(in) val=$&half fall=1 targ v(ggh0) val=$&half fall=1
meas tran gh1_rise trig v(in) val=$&half rise=1 targ v(ggh1) val=$&half rise=1
meas tran gh1_fall trig v(in) val=$&half fall=1 targ v(ggh1) val=$&half fall=1
meas tran kit_a1_rise trig v(in) val=$&half rise=1 targ v(xa1) val=$&half rise=1
meas tran kit_a1_fall trig v(in) val=$&half fall=1 targ v(xa1) val=$&half fall=1
meas tran kit_a2_rise trig v(in) val=$&half rise=1 targ v(xa2) val=$&half rise=1
meas tran kit_a2_fall trig v(in) val=$&half fall=1 targ v(xa2) val=$&half fall=1
meas tran kit_b0_rise trig v(in) val=$&half rise=1 targ v(xb0) val=$&half rise=1
meas tran kit_b0_fall trig v(in) val=$&half fall=1 targ v(xb0) val=$&half fall=1
meas tran kit_b1_rise trig v(in) val=$&half rise=1 targ v(xb1) val=$&half rise=1
meas tran kit_b1_fall trig v(in) val=$&half fall=1 targ v(xb1) val=$&half fall=1
compose ours values ph_rise ph_fall gl_rise gl_fall gh0_rise gh0_fall gh1_rise gh1_fall
compose kit values kit_a1_rise kit_a1_fall kit_a2_rise kit_a2_fall kit_b0_rise kit_b0_fall kit_b1_rise kit_b1_fall
let delay_ps = 1e12 * vecmax(ours)
let kit_delay_ps = 1e12 * vecmax(kit)
let ratio = delay_ps / kit_delay_ps
print delay_ps kit_delay_ps ratio
.endc
.end
