# ------------------------------------------------------------------
# time_loop_filter.tcl  loop filter recurrence at the slow Liberty
# ------------------------------------------------------------------
# Run from the project root with yosys -c rtl/time_loop_filter.tcl.
# Yosys maps rx_loop_filter to each slow Liberty, then runs this file again in sta
# (mapped netlist as it comes) and in openroad (placed, then resized by repair_timing).

set corners  {ss_100C_1v60 ss_n40C_1v60}
set period   4.0
set derate   0.05
set work     build/time_loop_filter
set dont_use {*probe* *lpflow* *clkdly* *dlygate* *dlymetal*}
set platform $::env(FLOW_HOME)/platforms/sky130hd

proc liberty_of {corner} {
    return "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__${corner}.lib"
}

# ------------------------------------------------------------------ synthesis
if {[llength [info commands yosys]]} {
    file mkdir $work
    foreach corner $corners {
        set liberty [liberty_of $corner]
        set options {}
        foreach pattern $dont_use { lappend options -dont_use $pattern }
        yosys design -reset
        yosys read_slang rtl/rx_loop_filter.sv rtl/rx_pi_decode.sv --top rx_loop_filter
        yosys synth -top rx_loop_filter -flatten
        yosys dfflibmap -liberty $liberty
        yosys abc -liberty $liberty -D [expr {int($period * 1000)}] {*}$options
        yosys opt_clean
        yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
        yosys tee -q -o $work/$corner.stat stat -liberty $liberty
        yosys write_verilog -noattr $work/$corner.v
    }
    foreach corner $corners {
        set ::env(CORNER) $corner
        puts [exec sta -no_init -exit [info script]]
        foreach line [split [exec openroad -no_init -exit [info script] 2>@1] "\n"] {
            if {[string match "corner *" $line]} { puts $line }
        }
    }
    return
}

# ------------------------------------------------------------------ timing
set corner $::env(CORNER)
set placed [llength [info commands initialize_floorplan]]
if {$placed} {
    read_lef $platform/lef/sky130_fd_sc_hd.tlef
    read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
}
read_liberty [liberty_of $corner]
read_verilog $work/$corner.v
link_design rx_loop_filter

create_clock -name clk_div -period $period [get_ports clk]
set_timing_derate -late  [expr {1.0 + $derate}]
set_timing_derate -early [expr {1.0 - $derate}]

# placement and resizing, as the flow would give them
if {$placed} {
    initialize_floorplan -utilization 35 -aspect_ratio 1 -core_space 5 -site unithd
    source $platform/make_tracks.tcl
    place_pins -hor_layers met3 -ver_layers met2
    global_placement -density 0.6 -skip_io
    source $platform/setRC.tcl
    estimate_parasitics -placement
    set_dont_use [get_lib_cells $dont_use]
    repair_design
    repair_timing -setup -setup_margin 0.3
    estimate_parasitics -placement
    set stage placed
} else {
    set_wire_load_model -name Small
    set stage mapped
}

# worst path from each register back into itself
proc register_cells {name} {
    set drivers [get_pins -of_objects [get_nets $name] -filter "direction == output"]
    return [get_cells -of_objects $drivers]
}

set worst 1e9
foreach name {phase_high[*] phase_low[*] carry* frequency[*] step*[*]} {
    set cells [register_cells $name]
    set path  [lindex [find_timing_paths -from $cells -to $cells -path_delay max] 0]
    if {$path eq ""} { continue }
    set slack [get_property $path slack]
    puts "corner $corner $stage [string map {{[*]} {} * {}} $name] slack_ns = [format %.3f $slack]"
    if {$slack < $worst} { set worst $slack }
}
if {!$placed} { report_checks -path_delay max -digits 3 -format full }
puts "corner $corner $stage recurrence_slack_ns = [format %.3f $worst]"
puts "corner $corner $stage worst_register_slack_ns = [format %.3f [worst_slack -max]]"
