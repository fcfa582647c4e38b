* inc8: eight INCB_1 in a ripple, CI to the last CO with A = 1, each stage loaded by one INV_1
vsupply vdd 0 {vdd}
vcarry c0 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
x0 vdd c0 s0 c1 vdd 0 vdd 0 INCB_1
x1 vdd c1 s1 c2 vdd 0 vdd 0 INCB_1
x2 vdd c2 s2 c3 vdd 0 vdd 0 INCB_1
x3 vdd c3 s3 c4 vdd 0 vdd 0 INCB_1
x4 vdd c4 s4 c5 vdd 0 vdd 0 INCB_1
x5 vdd c5 s5 c6 vdd 0 vdd 0 INCB_1
x6 vdd c6 s6 c7 vdd 0 vdd 0 INCB_1
x7 vdd c7 s7 c8 vdd 0 vdd 0 INCB_1
xload1 c1 y1 vdd 0 vdd 0 INV_1
xload2 c2 y2 vdd 0 vdd 0 INV_1
xload3 c3 y3 vdd 0 vdd 0 INV_1
xload4 c4 y4 vdd 0 vdd 0 INV_1
xload5 c5 y5 vdd 0 vdd 0 INV_1
xload6 c6 y6 vdd 0 vdd 0 INV_1
xload7 c7 y7 vdd 0 vdd 0 INV_1
xload8 c8 y8 vdd 0 vdd 0 INV_1
.control
tran 1p 11n
let half = v(vdd)[0] / 2
meas tran rise trig v(c0) val=$&half rise=1 targ v(c8) val=$&half rise=1
meas tran fall trig v(c0) val=$&half fall=1 targ v(c8) val=$&half fall=1
let delay_ps = 1e12 * (rise + fall + abs(rise - fall)) / 2
print delay_ps
.endc
.end
