# Routed sequencer at one corner: env CORNER_LIB, FINAL_ODB, FINAL_SPEF, SDC_PATH
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]

# The figures are defined with this derate, whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(FINAL_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
# The markers show that the check ran even when it lists no violator.
puts "check types begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "check types end"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
check_antennas
