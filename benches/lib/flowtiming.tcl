# Timing of the routed trim search at one corner, run by openroad

foreach name {ODB SPEF LIBERTY SDC CORNER} {
    if {![info exists env(TRIMFLOW_$name)]} {
        error "flowtiming: TRIMFLOW_$name is not set"
    }
}

# Load the layout, one corner's cells and the extracted parasitics
read_db $env(TRIMFLOW_ODB)
read_liberty $env(TRIMFLOW_LIBERTY)
read_spef $env(TRIMFLOW_SPEF)
read_sdc $env(TRIMFLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Refuse a loaded net without parasitics
# The tree's dummy loads (clkload*) drive nothing, so their outputs carry none.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set bare 0
foreach line [split $annotation \n] {
    if {[regexp {^\s+(\S+/\S+)\s*$} $line -> name]} {
        set net [[get_pins $name] net]
        if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
            puts "flowtiming: $name drives a net with no parasitics"
            incr bare
        }
    }
}
if {$bare > 0} {
    error "flowtiming: $bare loaded nets have no parasitics"
}

# Refuse unclocked registers, unconstrained ends and loops
with_output_to_variable setup { check_setup -verbose }
if {[string trim $setup] ne ""} {
    puts $setup
    error "flowtiming: check_setup is not clean"
}

# Check that the 30 ns bound holds every bit of the Gray bus
set bits [get_pins -quiet -of_objects [get_cells gray_meta*] -filter "direction == input"]
set bus {}
foreach pin $bits {
    if {[get_property $pin lib_pin_name] eq "D"} {
        lappend bus $pin
    }
}
if {[llength $bus] == 0} {
    error "flowtiming: no data pins of gray_meta"
}
set bounded 0
set bus_slack ""
foreach end [find_timing_paths -to $bus -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    if {[$end is_path_delay]} {
        incr bounded
        set slack [expr {[$end slack] * 1e9}]
        set bus_slack [expr {$bus_slack eq "" ? $slack : min($bus_slack, $slack)}]
    }
}
if {$bounded != [llength $bus]} {
    error "flowtiming: the max-delay holds $bounded of the [llength $bus] Gray bus bits"
}

# Report the worst paths and the limits
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner = $env(TRIMFLOW_CORNER)"
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts [format "gray_bus_slack_ns = %.4f" $bus_slack]
puts "gray_bus_bits = $bounded"

# Count the placed cells, fill aside
set placed 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
        incr placed
    }
}
puts "placed_cells = $placed"
