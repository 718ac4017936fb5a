# ============================================================================
# sescan_logic.sdc             Lane logic constraints, sky130hd flow
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk200 -period 5.0 [get_ports clk200]

# clk100 is rooted on the buffer that flow/clock_root.tcl puts behind
# the divider flop, because a generated clock on the flop's own output stops
# the tree builder.
create_generated_clock -name clk100 -source [get_ports clk200] -divide_by 2 \
    [get_pins clk100_root/X]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derate, early and late, cells and nets
# ----------------------------------------------------------------------------
# write_sdc drops these lines, so flow/derate.tcl repeats them in every stage.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set inputs  [get_ports {word[*] reg_addr[*] reg_wdata[*] reg_we reg_re rst_n}]
set host_in [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set host_out [get_ports {data_word[*] data_valid reg_rdata[*]}]
set control [get_ports {pi_cdr_w[*] pi_cdr_sgn_i pi_cdr_sgn_q pi_scan_w[*]
                        pi_scan_sgn_i pi_scan_sgn_q trim_tp_n[*] trim_tn_n[*]
                        dac_code[*] ctle_en scan_en scan_sel[*]}]
set status  [get_ports {phase[*] cal_fail locked cdr_code[*] scan_code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Word from the deserialiser
# ----------------------------------------------------------------------------
# Launch of word after the rising clk200 at the deserialiser's clk200 pin,
# least minimum and greatest maximum of tt, ss and ff (Deserialiser timing,
# section 5.2, word_launch_min_ps and word_launch_max_ps, schematic).
set_input_delay -clock clk200 -min 1.898 [get_ports {word[*]}]
set_input_delay -clock clk200 -max 3.124 [get_ports {word[*]}]

# ----------------------------------------------------------------------------
# Host on clk100
# ----------------------------------------------------------------------------
# The host is clocked by clk100, so its budgets count from the mean arrival
# of clk100 at the registers: 4 ns of the 10 ns period each way, 0.5 ns of
# hold at the host and at least 0.5 ns from its clock to its outputs.
set host_clock [at_mean_arrival clk100]
set_input_delay  {*}$host_clock -max  4.0 $host_in
set_input_delay  {*}$host_clock -min  0.5 $host_in
set_output_delay {*}$host_clock -max  4.0 $host_out
set_output_delay {*}$host_clock -min -0.5 $host_out

# ----------------------------------------------------------------------------
# Analog lane controls and status
# ----------------------------------------------------------------------------
# The control words set DC levels of the lane (interpolator weights, trims,
# DAC code, enables), which settle over several word clocks, so each needs
# only to reach its pin within one clk100 period.
set_output_delay {*}$host_clock -max 0.0 $control
set_output_delay {*}$host_clock -min 0.0 $control

# The status outputs are levels that the host samples through its own
# synchroniser, so they take the same one-period bound.
set_output_delay {*}$host_clock -max 0.0 $status
set_output_delay {*}$host_clock -min 0.0 $status

# ----------------------------------------------------------------------------
# Word clock to clk100
# ----------------------------------------------------------------------------
# The pair registers load only at the clk200 edges where clk100 falls, and
# clk100 reads them at its next rising edge, 5 ns later (Lane logic, section
# 3). Their hold is therefore checked one clk200 period later than the
# default, at the pair's next load.
set_multicycle_path -hold 1 -from [get_cells gearbox.pair_*] -to [get_clocks clk100]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n is asynchronous and is released through a synchroniser in each
# domain, so its own path keeps only a one-period bound and no hold check.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# rst200_n clears both stages of the clk100 synchroniser. Each stage holds 0
# whether or not it sees the release at the first clk100 edge, so the
# removal check of that synchroniser is dropped.
set_false_path -hold -from [get_cells {clocks.sync200[1]*}] \
    -to [get_cells {clocks.sync100[*]*}]
