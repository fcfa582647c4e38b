* carry2_energy: supply energy of one CI cycle of CARRYN_2 against the kit's maj3_2
* both propagate (A = 1, B = 0) into the same load from the same input ramp
.include $ROOT/build/extracted/sky130_fd_sc_hd__maj3_2.spice
.param load = 20f
vours vours 0 {vdd}
vkit vkit 0 {vdd}
vhigh high 0 {vdd}
vcarry ci 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
xours high 0 ci con vours 0 vours 0 CARRYN_2
cours con 0 {load}
xkit high 0 ci 0 0 vkit vkit x sky130_fd_sc_hd__maj3_2
ckit x 0 {load}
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
