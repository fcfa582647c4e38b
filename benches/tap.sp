* TAP supply current: DC current from VPWR to VGND through the tap cell
xtap vpwr 0 TAP
vsupply vpwr 0 {vdd}
.control
op
let supply_current_pa = abs(i(vsupply)) * 1e12
print supply_current_pa
.endc
.end
