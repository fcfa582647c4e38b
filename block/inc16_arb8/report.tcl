# the same report for every run: LIBERTY (a list), NETLIST, SDC and SPEF come from the environment
foreach library $::env(LIBERTY) { read_liberty $library }
read_verilog $::env(NETLIST)
link_design inc16_arb8
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# logic cells have an output pin; taps, fillers, decaps and diodes have none
set logic 0
set area 0.0
foreach instance [get_cells *] {
    set cell [get_lib_cells -of_objects $instance]
    if {[llength [get_lib_pins -of_objects $cell -filter "direction == output"]]} {
        incr logic
        set area [expr {$area + [get_property $cell area]}]
        puts "LOGIC_CELL [get_property $cell name]"
    }
}
puts "LOGIC_CELLS $logic"
puts "LOGIC_AREA $area"

report_checks -path_delay max -digits 4

# every input toggles 0.1 times a period of the virtual clock
set_power_activity -input -activity $::env(ACTIVITY)
report_power -digits 6
