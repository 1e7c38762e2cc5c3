# CROSSINGS BETWEEN CKL AND CKC
# Clocks alone, with no groups and no exceptions, so every path between the two clocks shows.
# Environment: HS_NETLIST_ODB, HS_LIBERTY.
read_db $::env(HS_NETLIST_ODB)
read_liberty $::env(HS_LIBERTY)

create_clock -name CKL -period 3.2 [get_ports CKL]
create_clock -name CKC -period 40 [get_ports CKC]
set_input_delay -clock CKC 0 [get_ports {ADDR[*] WDATA[*] WRITE RSTN}]

foreach {from to} {CKC CKL CKL CKC} {
    puts "CROSSING $from TO $to"
    report_checks -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
        -group_path_count 100000 -endpoint_path_count 400 -unique_paths_to_endpoint -format short
}
