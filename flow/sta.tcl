# ----------------------------------------------------------------------------
# sta.tcl: worst slack of the routed sequencer at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Checks

check_setup -verbose
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# Figures

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
