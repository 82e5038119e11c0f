# Constraints of the logic mudlark_ctrl (the architecture, section 4): two clocks, the reference
# and the divider's output fb, and the pins of the analog top and the register port.  Read by
# the stock flow at every step and by the flow bench's timing, one corner at a time.
current_design mudlark_ctrl

# ---- clocks ----
# The reference: 25 MHz.  The lock detector's synchroniser runs on its falling edge (half a
# period from the locked fb edge), so half-period paths exist and are timed as such.
create_clock -name ref_clk -period 40.0 [get_ports ref_clk]
# fb = f_DCO / (m + n/8), m >= 16: the DCO's top at the fast corner is 795.7 MHz (the dco bench,
# band_ceiling on the schematic core), so fb stays below 49.8 MHz (20.1 ns) in the band search;
# 16 ns leaves a fifth of margin for a faster ring.
create_clock -name fb -period 16.0 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate, early and late, on cells and nets (the specification, logic and flow)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- crossings between ref_clk and fb ----
# ref_clk and fb are asynchronous.  Every crossing goes through cdc_sync (two flops) on a single
# bit or a Gray-coded count, or is an asynchronous clear from a sequencer flop (div_rst_n and
# dco_en clear the fb domain): a bound, not a full cut.  One fb period (16 ns) keeps the bits of
# a Gray word within one sampling period of each other; hold has no meaning across them.
set_max_delay 16.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay 16.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# ---- the pins ----
# Inputs driven as by a 4x buffer, outputs loaded with 10 fF (a gate of the analog top and its
# wire); both as in the kit's cells.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X \
    [get_ports {rst_n en psel penable pwrite paddr[*] pwdata[*] early count[*]}]
set_load 0.010 [all_outputs]

# The register port (APB-style) on ref_clk: a fifth of the period outside, each way.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock ref_clk -max 8.0 $apb_in
set_input_delay -clock ref_clk -min 0.0 $apb_in
# The cycle counter's count: read after cnt_gate falls, so held for cycles; a fifth of the period.
set_input_delay -clock ref_clk -max 8.0 [get_ports {count[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {count[*]}]
# early: the BBPD's retiming flop on the reference's falling edge (clock to q about 0.2 ns at
# slow; 2 ns allowed for it and its wire).
set_input_delay -clock ref_clk -clock_fall -max 2.0 [get_ports early]
set_input_delay -clock ref_clk -clock_fall -min 0.1 [get_ports early]
# rst_n and en are asynchronous: rst_n clears reset_sync at once and is released through it; en
# goes through cdc_sync.  Each keeps a bound of half a reference period, and no hold check.
set async_in [get_ports {rst_n en}]
set_input_delay -clock ref_clk 0.0 $async_in
set_max_delay 20.0 -from $async_in
set_false_path -hold -from $async_in

# Outputs to the analog top and the register port: a fifth of the period outside.
set_output_delay -clock ref_clk -max 8.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
