current_design sar_logic

set period 357.14
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
# a CDAC driver's inverter or the comparator's clock input, with its wire
set_load 0.01 [all_outputs]

# host side: rst_n, tst_en, ch, pd, code, eoc and tst_out meet registers on clk outside the block,
# which get a fifth of the period each way
set host_inputs [get_ports {rst_n tst_en ch pd}]
set host_outputs [get_ports {code[*] eoc tst_out}]
set_input_delay -max [expr {0.2 * $period}] -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $host_outputs
set_output_delay -min 0 -clock clk $host_outputs

# the comparator decides within 25 ns after cmp_clk rises at the falling edge, and its SR latch holds
# the decision through the reset at the rising edge, so cmp changes only in the low half. Its
# shortest decision is taken as 1 ns: the model's block run at fast gives 1.60 ns at 1 mV less
# 0.084 ns for each factor of e in overdrive, 1.03 ns at 0.8 V, and cmp_clk's own path from the
# falling edge comes on top.
set_input_delay -max [expr {0.5 * $period + 30}] -clock clk [get_ports cmp]
set_input_delay -min [expr {0.5 * $period + 1}] -clock clk [get_ports cmp]

# rst_n is asynchronous all the same: it clears the synchroniser's flops, and every other flop is
# cleared by the synchroniser's output, whose recovery and removal are timed on clk. Its own path
# is bounded to half a period, and its removal is not timed.
set_max_delay [expr {0.5 * $period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the CDAC and the comparator settle in the rest of the half cycle, so every analog output must
# switch within 10 ns of the clock edge that launches it
set analog_outputs [get_ports {dac_p[*] dac_n[*] hold}]
set_output_delay -max [expr {$period - 10}] -clock clk $analog_outputs
set_output_delay -min 0 -clock clk $analog_outputs
set_output_delay -max [expr {$period - 10}] -clock clk -clock_fall [get_ports {smp0 smp1}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {smp0 smp1}]

# cmp_clk is the clock itself, so both of its edges are bounded from the clock port instead
set_output_delay 0 -clock clk [get_ports cmp_clk]
set_max_delay 10 -from [get_ports clk] -to [get_ports cmp_clk]
set_min_delay 0 -from [get_ports clk] -to [get_ports cmp_clk]
