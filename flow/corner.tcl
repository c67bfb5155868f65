# ------------------------------------------------------------------
# corner.tcl  routed rx_logic timed and measured at one corner
# ------------------------------------------------------------------
# Run by benches/flow.py from the project root, which sets the FLOW_* variables.

set out $::env(FLOW_OUT)
file mkdir $out

# ------------------------------------------------------------------ design
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# The technology LEF gives the cuts no resistance, so the kit's values for this
# RC corner are set before extraction.
dict for {layer ohms} $::env(FLOW_CUTS) {
    set cut [[ord::get_db_tech] findLayer $layer]
    if {$cut eq "NULL"} { error "no cut layer $layer in the technology" }
    $cut setResistance $ohms
}

# ------------------------------------------------------------------ parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $out/rx_logic.spef

proc read_parasitics {spef} {
    set divider [lindex [exec grep -m1 DIVIDER $spef] 1]
    sta::set_path_divider $divider
    read_spef $spef
    sta::set_path_divider /
}
read_parasitics $out/rx_logic.spef

# ------------------------------------------------------------------ constraints
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# The timer keeps each net's reduced model from before the SDC's loads, so the
# parasitics are read once more.
read_parasitics $out/rx_logic.spef

write_sdc $out/constraints.sdc

# Drivers without parasitics are listed, and those whose net has a load counted.
# Unused inputs and the tree's dummy loads drive nothing and are left out.
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
set loaded 0
set handle [open $out/annotation.rpt]
foreach line [split [read $handle] "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} { continue }
    set block  [ord::get_db_block]
    set driver [expr {[string match */* $name] ? [$block findITerm $name] : [$block findBTerm $name]}]
    if {$driver eq "NULL"} { error "unannotated driver $name is not in the design" }
    set net [$driver getNet]
    if {$net eq "NULL"} { continue }
    set loads 0
    foreach term [$net getITerms] { if {[$term isInputSignal]} { incr loads } }
    foreach term [$net getBTerms] { if {[$term getIoType] eq "OUTPUT"} { incr loads } }
    if {$loads} {
        incr loaded
        puts "unannotated_net [$net getName]"
    }
}
close $handle
puts "unannotated_loaded $loaded"
puts "mean_clock_arrival_ns [format %.4f [mean_clock_arrival clk_div]]"

# ------------------------------------------------------------------ timing
report_worst_slack -max -digits 4 > $out/worst.rpt
report_worst_slack -min -digits 4 >> $out/worst.rpt

report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 \
    -digits 4 > $out/setup.rpt
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 \
    -digits 4 > $out/hold.rpt

# phase register into itself, the loop filter's one-cycle recurrence
set phase [get_cells loop_filter.phase_high*]
if {![llength $phase]} { error "no cell of the phase register loop_filter.phase_high" }
report_checks -path_delay max -from $phase -to $phase -format end -group_path_count 100000 \
    -endpoint_path_count 1 -digits 4 > $out/recurrence.rpt
report_checks -path_delay max -from $phase -to $phase -format full -digits 3 > $out/recurrence_path.rpt

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {fanout cap slew} \
    -digits 3 > $out/setup_paths.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {fanout cap slew} \
    -digits 3 > $out/hold_paths.rpt
check_setup -verbose > $out/check_setup.rpt

# ------------------------------------------------------------------ layout and power
if {[info exists ::env(FLOW_ACTIVITY)]} {
    check_antennas -report_file $out/antennas.rpt

    set placed 0
    foreach instance [[ord::get_db_block] getInsts] {
        set master [$instance getMaster]
        if {[$master getType] ni {CORE CORE_ANTENNACELL}} { continue }
        if {[string match *decap* [$master getName]]} { continue }
        incr placed
    }
    set core [[ord::get_db_block] getCoreArea]
    set unit [[ord::get_db_block] getDbUnitsPerMicron]
    puts "cells_placed $placed"
    puts "core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $unit / $unit}]]"

    # Every net but the clocks switches on the given share of clk_div cycles.
    set_power_activity -global -activity $::env(FLOW_ACTIVITY)
    report_power -digits 6 > $out/power.rpt
}
