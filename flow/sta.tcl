# babreg trim logic timing at one corner
set corner $::env(STA_CORNER)
set lib $::env(STA_LIB)
set final $::env(STA_FINAL)

# design, constraints and parasitics
read_liberty $lib
read_db $final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $final.spef

# The 5 % derate is applied early and late to cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# unconstrained or unclocked points
check_setup -verbose

# worst paths for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

# worst slack of the corner, in ns
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
