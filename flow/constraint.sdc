# Decoder constraints

current_design bias_ctrl

# Frame the pins with a virtual clock
# The decoder has no clock. A 10 ns frame with 2 ns on each side bounds the
# pin-to-pin delay at 6 ns, far inside the 20 us that the tester waits after
# every change of test, sel or trim.
set period 10.0
set io_delay 2.0
create_clock -name frame -period $period

set_input_delay $io_delay -clock frame [all_inputs]
set_output_delay $io_delay -clock frame [all_outputs]

# Drive the pins as the chip's logic does
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]

# Load the outputs with their gates
# Each enable drives one sink's transmission gates (about 0.17 pF). Each trim
# line drives its switch fingers, 36 to 3 of 10/0.15, and each ptrim line
# its lvt fingers, 260 to 20 um wide.
set_load 0.17 [get_ports {en[*] en_b[*]}]
set_load 0.65 [get_ports {t[0]}]
set_load 0.33 [get_ports {t[1]}]
set_load 0.17 [get_ports {t[2]}]
set_load 0.10 [get_ports {t[3]}]
set_load 0.06 [get_ports {t[4]}]
set_load 0.47 [get_ports {pt[0]}]
set_load 0.22 [get_ports {pt[1]}]
set_load 0.11 [get_ports {pt[2]}]
set_load 0.07 [get_ports {pt[3]}]
set_load 0.04 [get_ports {pt[4]}]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
