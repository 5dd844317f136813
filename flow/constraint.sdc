# Heacal controller constraints

current_design heacal_ctrl

# Clock
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Forwarded comparator clocks
# Each comparator is clocked by its gated clock, so its decision is timed from that output port.
create_generated_clock -name comp1_clk -source [get_ports clk] -divide_by 1 [get_ports comp1_clk]
create_generated_clock -name comp2_clk -source [get_ports clk] -divide_by 1 [get_ports comp2_clk]

# Derate early and late paths
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# Every output drives an inverter of an analog block, about 5 fF of pin and 5 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decisions
# A decision arrives up to 15 ns after its comparator clock rises and is registered on the falling edge
# of clk.
set_input_delay -max 15 -clock comp1_clk [get_ports {comp1_p comp1_n}]
set_input_delay -min 0 -clock comp1_clk [get_ports {comp1_p comp1_n}]
set_input_delay -max 15 -clock comp2_clk [get_ports comp2_out]
set_input_delay -min 0 -clock comp2_clk [get_ports comp2_out]

# Static settings
set_input_delay -max 20 -clock clk [get_ports {cal_avg[*] cal_sel[*]}]
set_input_delay -min 0 -clock clk [get_ports {cal_avg[*] cal_sel[*]}]

# Asynchronous inputs
set_input_delay 0 -clock clk [get_ports {rst_n cal_en}]
# rst_n and cal_en each enter through a two-flop synchronizer, so only a bound on their wire delay applies.
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n cal_en}]
# Removal and hold are not checked on them, because only a first stage can sample their edge and the
# second stage resolves it.
set_false_path -hold -from [get_ports {rst_n cal_en}]

# Outputs to the analog blocks
# Each output must arrive 40 ns before the next clock edge, because the DAC and calibration DAC
# drivers need 40 ns to settle.
set outputs [get_ports {trk trk_drv hold xrst comp2_ooc comp2_en p_up[*] p_dn[*] n_up[*] n_dn[*]
  cal_p[*] cal_n[*] dout[*] dvalid cal_done cal_sat cal_word[*]}]
set_output_delay -max 40 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
