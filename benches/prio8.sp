* prio8: eight PRIOB_1 in a ripple, EN_IN to the last EN_OUT with REQ = 0, each stage loaded by one INV_1
vsupply vdd 0 {vdd}
venable e0 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
x0 0 e0 g0 e1 vdd 0 vdd 0 PRIOB_1
x1 0 e1 g1 e2 vdd 0 vdd 0 PRIOB_1
x2 0 e2 g2 e3 vdd 0 vdd 0 PRIOB_1
x3 0 e3 g3 e4 vdd 0 vdd 0 PRIOB_1
x4 0 e4 g4 e5 vdd 0 vdd 0 PRIOB_1
x5 0 e5 g5 e6 vdd 0 vdd 0 PRIOB_1
x6 0 e6 g6 e7 vdd 0 vdd 0 PRIOB_1
x7 0 e7 g7 e8 vdd 0 vdd 0 PRIOB_1
xload1 e1 y1 vdd 0 vdd 0 INV_1
xload2 e2 y2 vdd 0 vdd 0 INV_1
xload3 e3 y3 vdd 0 vdd 0 INV_1
xload4 e4 y4 vdd 0 vdd 0 INV_1
xload5 e5 y5 vdd 0 vdd 0 INV_1
xload6 e6 y6 vdd 0 vdd 0 INV_1
xload7 e7 y7 vdd 0 vdd 0 INV_1
xload8 e8 y8 vdd 0 vdd 0 INV_1
.control
tran 1p 11n
let half = v(vdd)[0] / 2
meas tran rise trig v(e0) val=$&half rise=1 targ v(e8) val=$&half rise=1
meas tran fall trig v(e0) val=$&half fall=1 targ v(e8) val=$&half fall=1
let delay_ps = 1e12 * (rise + fall + abs(rise - fall)) / 2
print delay_ps
.endc
.end
