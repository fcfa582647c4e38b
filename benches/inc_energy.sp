* inc_energy: supply energy of one CI cycle of INCB_1 against a B cycle of the kit's ha_1
* A = 1 in both, so the sum and the carry toggle
.include $ROOT/build/extracted/sky130_fd_sc_hd__ha_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vcarry ci 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xours high ci s co vours 0 vours 0 INCB_1
cs s 0 {load}
cco co 0 {load}
xkit high ci 0 0 vkit vkit cout sum sky130_fd_sc_hd__ha_1
csum sum 0 {load}
ccout cout 0 {load}
.control
tran 1p 5n
let supply = v(vours)[0]
meas tran charge_ours integ i(vours) from=0.5n to=5n
meas tran charge_kit integ i(vkit) from=0.5n to=5n
let energy_fj = -1e15 * charge_ours * supply
let kit_energy_fj = -1e15 * charge_kit * supply
let ratio = energy_fj / kit_energy_fj
print energy_fj kit_energy_fj ratio
.endc
.end
