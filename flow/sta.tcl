# ONE CORNER
# Environment: HS_FLOW_RESULTS (the flow's results folder), HS_LIBERTY, HS_LOGIC_SDC.
read_db $::env(HS_FLOW_RESULTS)/6_final.odb
read_liberty $::env(HS_LIBERTY)
read_spef $::env(HS_FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(HS_LOGIC_SDC)

# PARASITICS
# The tree's dummy loads leave their outputs without a net, so extraction has nothing to write
# for them and they are listed as unannotated. Every output without a net is printed, so that
# the bench can tell those apart from a net that the SPEF missed.
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -of_objects [get_cells *] -filter "direction == output"] {
    if {[$pin net] eq "NULL"} {
        puts "Output without a net: [get_full_name $pin]"
    }
}

check_setup -verbose
report_checks -path_delay max -format end -group_path_count 1
report_checks -path_delay min -format end -group_path_count 1

# FAILING ENDPOINTS
puts "FAILING SETUP ENDPOINTS"
report_checks -path_delay max -slack_max 0 -group_path_count 100000 -format end
puts "FAILING HOLD ENDPOINTS"
report_checks -path_delay min -slack_max 0 -group_path_count 100000 -format end

report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
