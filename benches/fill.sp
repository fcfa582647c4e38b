* FILL_1 supply current: DC current from VPWR to VGND through the filler, wells tied as in a row
xfill vpwr 0 vpwr 0 FILL_1
vsupply vpwr 0 {vdd}
.control
op
let supply_current_pa = abs(i(vsupply)) * 1e12
print supply_current_pa
.endc
.end
