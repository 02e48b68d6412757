# ctrl: PH0 at 400 MHz
current_design ctrl

create_clock -name ph0 -period 2.5 [get_ports ph0]
set_clock_uncertainty 0.05 [get_clocks ph0]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN and DIR are asynchronous to PH0, so we time neither. DIR enters through dir_meta, and both reach
# the asynchronous clear of en_meta and run as a stop. A release of the stop can catch en_meta at an
# edge, and it has a whole period to settle before run samples it.
set_false_path -from [get_ports {en dir}]

# run and dir_sel must settle inside the period in which they change
set_output_delay 0.0 -clock ph0 [get_ports {run dir_sel}]
set_load 0.01 [get_ports {run dir_sel}]
