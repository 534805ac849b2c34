set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(OUTREAD_SDC)
set_propagated_clock [all_clocks]

# set here as well, so the figure never depends on what the constraints file holds
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# every endpoint constrained
with_output_to_variable problems { check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops }
if {[string trim $problems] ne ""} {
    puts stderr $problems
    error "check_setup found unconstrained or looping paths at the $corner corner"
}

set registers [llength [all_registers]]
if {$registers == 0} { error "no registers found in $results/6_final.odb" }

foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $check path timed at the $corner corner (worst slack $slack)"
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

if {$corner eq "slow"} {
    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP}} { incr cells }
    }
    set core [$block getCoreArea]
    set micron [expr {double([$block getDbUnitsPerMicron])}]
    puts "cell_count = $cells"
    puts "register_count = $registers"
    puts [format "core_area_um2 = %.1f" [expr {[$core dx] * [$core dy] / $micron / $micron}]]
}
