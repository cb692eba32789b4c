# Decoder sign-off figures at one Liberty corner

set results $::env(RESULTS_DIR)

# Load the final design at one corner
read_liberty $::env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $results/6_final.spef

# Report the worst setup and hold slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"

# Count the design rule misses of the nets
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
puts "fanout_violations [sta::max_fanout_violation_count]"

# Count the antenna misses
puts "antenna_violations [check_antennas]"
