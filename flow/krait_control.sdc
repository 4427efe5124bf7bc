source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start hi lo}]
set_load 0.01 [get_ports {en pre sel_s sel_r dly* count_s* count_r* busy done fault}]

# CHIP LOGIC
# start and rst_n come from registers on clk, and the counts and status go to
# registers on clk. The reset is asserted at any time but released on clk.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.6 [get_ports start]
set_input_delay {*}$outside -min 0.2 [get_ports {start rst_n}]
set_output_delay {*}$outside -max 1.6 [get_ports {count_s* count_r* busy done fault}]
set_output_delay {*}$outside -min 0.0 [get_ports {count_s* count_r* busy done fault}]

# The release of rst_n must also meet the falling-edge registers half a cycle
# after its launch, so the reset has a smaller budget than start.
set_input_delay {*}$outside -max 0.8 [get_ports rst_n]

# ANALOG SWITCHES
# The switch drivers in the analog core are not clocked, so these outputs need
# only a short delay. sel_s and sel_r can change on the falling edge, which
# leaves them half a cycle.
set_output_delay {*}$outside -max 0.5 [get_ports {en pre sel_s sel_r dly*}]
set_output_delay {*}$outside -min 0.0 [get_ports {en pre sel_s sel_r dly*}]

# COMPARATOR
# hi and lo are asynchronous to clk and each feed a two-flop synchroniser, so
# only the wire to the first flop is bounded and no hold check applies. Their
# input delay has no reference pin, which would add clock latency to the bound.
set_input_delay 0.0 -clock clk [get_ports {hi lo}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {hi lo}]
set_false_path -hold -from [get_ports {hi lo}]
