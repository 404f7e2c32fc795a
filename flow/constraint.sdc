current_design brolift_logic

# CLOCK
# PHI1 is high for 48 ns of the 100 ns period, which leaves 1.5 ns gaps on either side of PHI2.
create_clock -name clk -period 100 -waveform {0 48} [get_ports clk]
# The system's PHI1 carries some jitter and edge skew.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
# Every cell and net delay is derated by 5% in both directions, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {cal_start d1[*] d2[*] d3[*] d4[*] d5[*] d6[*] d7[*] df[*]}]
set asynchronous_inputs [get_ports {rst_n pd}]
set stage1_outputs [get_ports {cal cal_level[*] cal_step cal_down cal_d1[*] preset}]
set system_outputs [get_ports {dout[*] valid ovr cal_busy}]

# The SR latches and the system drive about as strongly as an inv_2, and PHI1 comes from a
# clock buffer. Each output sees a stage-1 decode gate or the system's wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $asynchronous_inputs
set_load 0.02 $stage1_outputs
set_load 0.02 $system_outputs

# STAGE DECISIONS
# Odd stages decide when PHI1 falls and their SR latches hold the bits until the next fall.
set_input_delay -clock clk -clock_fall -max 5 [get_ports {d1[*] d3[*] d5[*] d7[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {d1[*] d3[*] d5[*] d7[*]}]
# Even stages and the flash decide when PHI2 falls, 1.5 ns ahead of the PHI1 rising edge.
set_input_delay -clock clk -max 3.5 [get_ports {d2[*] d4[*] d6[*] df[*]}]
set_input_delay -clock clk -min -1.5 [get_ports {d2[*] d4[*] d6[*] df[*]}]

# CALIBRATION START
# cal_start comes from a system register on PHI1, with a fifth of the period for its logic and wiring.
set_input_delay -clock clk -max 20 [get_ports cal_start]
set_input_delay -clock clk -min 0 [get_ports cal_start]

# ASYNCHRONOUS INPUTS
# rst_n and pd arrive at any time and pd is synchronized inside, so only their wires to the
# reset pins are bounded, to a tenth of the period, and removal is not checked.
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# STAGE-1 CONTROLS
# The stage-1 decode gates, at L = 0.25 um, need these settled 10 ns before PHI1 falls.
set_output_delay -clock clk -clock_fall -max 10 $stage1_outputs
set_output_delay -clock clk -clock_fall -min 0 $stage1_outputs

# SYSTEM OUTPUTS
# The system registers the word on the next PHI1 rising edge and keeps a fifth of the period.
set_output_delay -clock clk -max 20 $system_outputs
set_output_delay -clock clk -min 0 $system_outputs
