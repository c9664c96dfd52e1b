# ==============================================================================
# constraint.sdc  Timing constraints of seq, 250 MHz
# ==============================================================================
current_design seq

# ---- clock ---------------------------------------------------------------------
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# ---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs ---------------------------------------------------------------------
# launched by the chip's timing logic on clk's rising edge
set_input_delay 0.8 -clock clk [get_ports {rst_n test_en start hold_cycles[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {rst_n test_en start hold_cycles[*]}]

# ---- outputs --------------------------------------------------------------------
set_load 0.02 [all_outputs]
set_output_delay 0.8 -clock clk [get_ports {tsel tbuf_en busy}]

# stretch enters clkgen's latch, which is open only while clk is high: it must
# reach clkgen within 1 ns of clk rising, 1 ns before the latch closes.
set_output_delay 1.0 -clock clk -clock_fall [get_ports stretch]
