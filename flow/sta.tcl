# Routed DWA logic at both corners

set results $::env(FLOW_RESULTS)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Load both corners of the kit's cells and the routed design
define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# Time the committed constraints on the extracted wiring, with the built clock tree
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# List what is left unconstrained
check_setup -verbose -unconstrained_endpoints -generated_clocks -loops

# Report the worst paths of each corner
foreach corner {slow fast} {
    foreach check {max min} {
        report_checks -path_delay $check -corner $corner -format full_clock_expanded \
            -fields {slew cap} -digits 3
    }
}

# Print one line a corner for the runner
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts "sta_slack $corner $setup $hold"
}
