# Routed sequencer at one corner: SPEF from the flow, 5 % derate, worst setup and hold paths

foreach name {LIBERTY NETLIST SPEF SDC REPORT} {
    if {![info exists ::env($name)] || ![file readable $::env($name)] && $name ne "REPORT"} {
        puts stderr "flow_sta: $name is not set or cannot be read"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design wake_sequencer
set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)

foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type 0.95
    set_timing_derate -late $type 1.05
}

report_checks -path_delay max -format full -digits 4 > $::env(REPORT)
report_checks -path_delay min -format full -digits 4 >> $::env(REPORT)
report_parasitic_annotation -report_unannotated >> $::env(REPORT)
