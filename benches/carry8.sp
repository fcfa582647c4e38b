* carry8: eight CARRYN_1 in a ripple, CI to the last CON, each stage loaded by one INV_1
* A and B are inverted on odd stages so that every stage propagates and the chain alternates
vsupply vdd 0 {vdd}
vcarry c0 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
x0 vdd 0 c0 c1 vdd 0 vdd 0 CARRYN_1
x1 0 vdd c1 c2 vdd 0 vdd 0 CARRYN_1
x2 vdd 0 c2 c3 vdd 0 vdd 0 CARRYN_1
x3 0 vdd c3 c4 vdd 0 vdd 0 CARRYN_1
x4 vdd 0 c4 c5 vdd 0 vdd 0 CARRYN_1
x5 0 vdd c5 c6 vdd 0 vdd 0 CARRYN_1
x6 vdd 0 c6 c7 vdd 0 vdd 0 CARRYN_1
x7 0 vdd c7 c8 vdd 0 vdd 0 CARRYN_1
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
