foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY FLOW_ROLE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# DERATES
# The constraints carry the same derates. They are set again here, so that the check never rests on them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {$::env(FLOW_ROLE) eq "power"} {
    # Inputs toggle in one cycle of ten, and activity propagates from them and the registers.
    set_power_activity -input -activity 0.1
    puts "SECTION power"
    report_power -digits 6
    puts "END power"
    puts "SECTION size"
    report_cell_usage
    puts "END size"
    exit 0
}

puts "SECTION checks"
check_setup -verbose
puts "END checks"

puts "SECTION parasitics"
report_parasitic_annotation -report_unannotated
puts "END parasitics"

puts "SECTION setup"
report_worst_slack -max -digits 4
puts "END setup"

puts "SECTION hold"
report_worst_slack -min -digits 4
puts "END hold"

puts "SECTION paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "END paths"
exit 0
