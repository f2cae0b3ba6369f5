# SAFRO enable control: the ring's top at fast
current_design safro_ctrl

set period 2.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The driver's own minimum inverter feeds clk, and the detector feeds rst_n.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk rst_n en}]
set_load 0.010 [get_ports {gate rdy}]
set_load 0.03 [get_ports run_n]

# Every register moves on clk's fall, and OUT rises half a period later. An output delay of zero against the
# rising edge leaves that half period for GATE to reach the driver's NAND, and the same for RDY.
set_output_delay -clock clk -max 0.0 [get_ports {gate rdy}]
set_output_delay -clock clk -min 0.0 [get_ports {gate rdy}]

# The rail's header answers in nanoseconds, so run_n gets the whole period.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports run_n]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports run_n]

# EN is asynchronous and enters through the two-register synchroniser, and it reaches run_n without a register
# on purpose, so that the rail can start while the clock is stopped.
set_false_path -from [get_ports en]

# The detector releases rst_n at any phase of the clock. Timed against the rising edge, its recovery to the
# registers' fall is checked across half a period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
