* gpc_energy: supply energy of one PH cycle of GPC_1 against the kit's a21o_1 and and2_1 together
* GL = 1, GH = 0 and PL = 1, so G and P both toggle
* a21o_1 (A2 = 1, B1 = 0) and and2_1 (B = 1) share one supply, so their charges add
.include $ROOT/build/extracted/sky130_fd_sc_hd__a21o_1.spice
.include $ROOT/build/extracted/sky130_fd_sc_hd__and2_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vinput in 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xours 0 in high high g p vours 0 vours 0 GPC_1
cg g 0 {load}
cp p 0 {load}
xgenerate in high 0 0 0 vkit vkit xg sky130_fd_sc_hd__a21o_1
cxg xg 0 {load}
xpropagate in high 0 0 vkit vkit xp sky130_fd_sc_hd__and2_1
cxp xp 0 {load}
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
