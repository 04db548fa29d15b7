# ----------------------------------------------------------------------------
# timing.tcl : routed slack of telvane_ctrl at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design telvane_ctrl

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# The derate is set here as well as in the SDC, so that the check does not
# rest on the constraint file.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# constraints complete
if {![check_setup -verbose]} {
    puts stderr "unconstrained or unclocked paths"
    exit 1
}

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
report_parasitic_annotation -report_unannotated

# Slack read outside the Liberty tables is no sign-off, so a slew or
# capacitance violation stops the check.
report_check_types -max_slew -max_capacitance -violators -digits 4
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
if {$electrical > 0} {
    puts stderr "$electrical slew or capacitance violations"
    exit 1
}

# worst slack
report_worst_slack -max -digits 4 >  $::env(REPORT)
report_worst_slack -min -digits 4 >> $::env(REPORT)
