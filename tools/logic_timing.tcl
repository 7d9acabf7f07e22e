read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design gonlane_logic

# clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_div -period 3.5 [get_ports clk_div]

# While the loop is open the divider counts at D = 4, which at the fastest band
# at ff gives a 2.0 ns clk_div. The modulator and the probe's divider side hold
# still in that mode, so the open-loop clock times every other clk_div register.
create_clock -name clk_div_open -period 2.0 -add [get_ports clk_div]

proc register_name {pin} {
    set output [get_pins -quiet -of_objects [get_cells -of_objects $pin] -filter "direction == output"]
    if {[llength $output] == 0} {
        return [get_full_name $pin]
    }
    return [get_full_name [get_nets -of_objects [lindex $output 0]]]
}

set registers {}
foreach cell [all_registers -cells] {
    dict set registers [get_full_name $cell] 1
}

proc registers_of {patterns} {
    global registers
    set found {}
    foreach pattern $patterns {
        set drivers [get_pins -quiet -of_objects [get_nets -quiet $pattern] -filter "direction == output"]
        foreach cell [get_cells -quiet -of_objects $drivers] {
            if {[dict exists $registers [get_full_name $cell]]} {
                lappend found $cell
            }
        }
    }
    return $found
}

proc require {cells what} {
    if {[llength $cells] == 0} {
        puts "error: no registers of $what in the netlist"
        exit 1
    }
}

# Each Gray counter's upper stages run on the falling edge of its first
# stage, at half the divider rate.
set halves {}
foreach {unit instance} {monitor frequency_monitor lockdet lock_detector} {
    set toggle [registers_of $instance.edge_counter.toggle]
    require $toggle "the $unit counter's first stage"
    set source [get_pins -of_objects $toggle -filter "direction == output"]
    create_generated_clock -name ${unit}_count -source [get_ports clk_div] -master_clock clk_div \
        -divide_by 2 -add $source
    create_generated_clock -name ${unit}_count_open -source [get_ports clk_div] -master_clock clk_div_open \
        -divide_by 2 -add $source
    lappend halves ${unit}_count ${unit}_count_open
}
set_clock_groups -physically_exclusive -group {clk_div monitor_count lockdet_count} \
    -group {clk_div_open monitor_count_open lockdet_count_open}
set_clock_groups -asynchronous -group clk_ref -group [concat clk_div clk_div_open $halves]

set still [registers_of {modulator.* lock_detector.moved lock_detector.age* lock_detector.late
                         lock_detector.probed lock_detector.shift* lock_detector.ref_sample
                         lock_detector.probe_* lock_detector.request_sync*}]
set held [registers_of {modulator.run_meta modulator.run_sync modulator.running}]
require $held "the modulator's run synchroniser"
foreach cell $held {
    set still [lsearch -all -inline -not -exact $still $cell]
}
require $still "the modulator and the probe"
set_false_path -from [get_clocks clk_div_open] -to $still
set_false_path -from $still -to [get_clocks clk_div_open]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst slack of every clock, both checks
foreach clock [concat clk_ref clk_div clk_div_open $halves] {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -path_group $clock -path_delay $delay -group_path_count 1]
        if {[llength $ends] != 1} {
            puts "error: no $check path for $clock"
            exit 1
        }
        set end [lindex $ends 0]
        set endpoint [register_name [get_property $end endpoint]]
        puts [format "%s %s_slack_ns = %.3f at %s" $clock $check [get_property $end slack] $endpoint]
        set failing [find_timing_paths -path_group $clock -path_delay $delay -group_path_count 100000 \
                         -endpoint_path_count 1 -slack_max 0]
        puts [format "%s %s_violations = %d" $clock $check [llength $failing]]
        set units {}
        foreach path $failing {
            dict incr units [lindex [split [register_name [get_property $path endpoint]] .] 0]
        }
        dict for {unit count} $units {
            puts [format "%s %s_violations_in %s = %d" $clock $check $unit $count]
        }
    }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(TIMING_REPORT)
