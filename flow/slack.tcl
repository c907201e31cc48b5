# Worst setup and hold slack of the routed fg_testctl at one Liberty corner

foreach name {LIBERTY ODB SPEF SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "slack.tcl: $name not given or not readable"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts [format "setup_slack = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack = %.4f" [sta::worst_slack -min]]
