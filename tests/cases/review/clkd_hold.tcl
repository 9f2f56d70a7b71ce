set here [file dirname [file normalize [info script]]]
read_liberty [file join $here clkd_hold.lib]
read_verilog [file join $here clkd_hold.v]
link_design clkd_hold
read_sdc [file join $here $env(CLKD_SDC)]
report_checks -path_delay min -to monitor/D -format full -digits 3
report_checks -path_delay max -to monitor/D -format full -digits 3
