# Timing of the routed logic at one library, read by benches/flow/flow_bench.py

set results $::env(FLOW_RESULTS)
set library $::env(FLOW_LIBRARY)

foreach lib $::env(FLOW_LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc ps {time} {
    return [format %.3f [sta::time_sta_ui $time]]
}

# worst path of each launch and capture clock, setup and hold
set clocks {clk fb fire_p fire_n}
foreach min_max {max min} {
    foreach launch $clocks {
        foreach capture $clocks {
            set worst ""
            foreach path_end [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
                                  -path_delay $min_max -group_path_count 1 -endpoint_path_count 1] {
                if {$worst eq "" || [$path_end slack] < [$worst slack]} {
                    set worst $path_end
                }
            }
            if {$worst ne ""} {
                puts "flow_path $library $min_max ${launch}_to_$capture [$worst check_role] [ps [$worst slack]]\
                    [get_full_name [$worst pin]]"
            }
        }
    }
    puts "flow_worst $library $min_max [ps [sta::worst_slack_cmd $min_max]]"
}

# Electrical checks. The kit's Liberty sets no fanout limit, so the SDC must, and the fanout check
# crashes without one.
if {[sta::max_fanout_check_limit] >= 1e30} {
    puts "flow_error $library no max fanout limit"
    exit 1
}
puts "flow_electrical $library max_slew [sta::max_slew_violation_count]"
puts "flow_electrical $library max_capacitance [sta::max_capacitance_violation_count]"
puts "flow_electrical $library max_fanout [sta::max_fanout_violation_count]"

# unconstrained endpoints
set unconstrained 0
foreach path_end [find_timing_paths -unconstrained -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    if {[$path_end is_unconstrained]} {
        puts "flow_unconstrained $library [get_full_name [$path_end pin]]"
        incr unconstrained
    }
}
puts "flow_unconstrained_count $library $unconstrained"

# cells and area
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE"} {
        incr cells
        set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
    }
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $dbu / $dbu}]
puts [format "flow_design %s %d %.3f %.3f" $library $cells $cell_area $core_area]
puts "flow_sta_done $library"
