* inv4_energy: supply energy of one A cycle of INV_4 against the kit's inv_4
* both drive the same load from the same input ramp
.include $ROOT/build/extracted/sky130_fd_sc_hd__inv_4.spice
.param load = 20f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vinput a 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
xours a y vours 0 vours 0 INV_4
cours y 0 {load}
xkit a 0 0 vkit vkit ykit sky130_fd_sc_hd__inv_4
ckit ykit 0 {load}
.control
tran 1p 11n
let supply = v(vours)[0]
meas tran charge_ours integ i(vours) from=0.5n to=11n
meas tran charge_kit integ i(vkit) from=0.5n to=11n
let energy_fj = -1e15 * charge_ours * supply
let kit_energy_fj = -1e15 * charge_kit * supply
let ratio = energy_fj / kit_energy_fj
print energy_fj kit_energy_fj ratio
.endc
.end
