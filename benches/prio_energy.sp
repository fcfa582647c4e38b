* prio_energy: supply energy of one EN_IN cycle of PRIOB_1 against a B cycle of the kit's and2b_1
* REQ = 0 and A_N = 0, so the enable passes and the grant stays low
.include $ROOT/build/extracted/sky130_fd_sc_hd__and2b_1.spice
.param load = 5f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
venable en 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xours 0 en grant enable vours 0 vours 0 PRIOB_1
cgrant grant 0 {load}
cenable enable 0 {load}
xkit 0 en 0 0 vkit vkit x sky130_fd_sc_hd__and2b_1
cx x 0 {load}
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
