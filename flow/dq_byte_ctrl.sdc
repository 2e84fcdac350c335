# ----------------------------------------------------------------------------
# dq_byte_ctrl.sdc: clocks, derate and port budgets (ps, fF)
# ----------------------------------------------------------------------------

current_design dq_byte_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set clk_period  1666.667
set word_period  833.333

create_clock -name clk    -period $clk_period  [get_ports clk]
create_clock -name rd_clk -period $word_period [get_ports rd_clk]
create_clock -name wr_clk -period $word_period [get_ports wr_clk]
set_clock_uncertainty 20 [all_clocks]

# The three clocks share no source. Read words cross through a Gray-pointer
# FIFO, write words through another, and rx_rst resets the rd_clk side only
# while rd_gate holds the strobe, so rd_clk has no edge then.
set_clock_groups -asynchronous -group {clk} -group {rd_clk} -group {wr_clk}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port budgets, 20 percent of the period each side
# ----------------------------------------------------------------------------
set rd_inputs  [get_ports {rx_word* word_valid}]
set wr_outputs [get_ports {tx_word*}]
set clk_inputs [get_ports {reg_addr* reg_wdata* reg_wr}]
set clk_outputs [get_ports {rd_gate rx_rst strobe_code* strobe_lines* vref_code* tap_code*
                            dcc_code* dcc_lines* pu_code* pd_code* odt_code* reg_rdata*
                            rd_pattern busy done rd_data* rd_valid*}]

set_input_delay  [expr 0.2 * $word_period] -clock rd_clk $rd_inputs
set_output_delay [expr 0.2 * $word_period] -clock wr_clk $wr_outputs
set_input_delay  [expr 0.2 * $clk_period]  -clock clk    $clk_inputs
set_output_delay [expr 0.2 * $clk_period]  -clock clk    $clk_outputs

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# rst_n is synchronised to each clock before use
set_false_path -from [get_ports rst_n]
