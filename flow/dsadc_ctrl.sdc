# dsadc_ctrl on the 20 MHz modulator clock

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Codes from the quantizer. Q1 and Q2 change after CLK falls, once the strobe, the decision
# and the retiming latch have passed, and the logic samples them on the next rising edge.
# The quantizer bench of the clean-clone CI run of 2026-12-21 (schematic) printed decision_ns
# = 0.65 at slow and 0.33 at fast. In the clkgen bench of the same run the unit select, which
# follows the same decision, settled 3.1 ns after the clock source fell at slow and 1.7 ns at
# fast. We take 4 ns after the falling edge as the latest change and the fast decision as the
# earliest.
set codes [get_ports {q1[*] q2[*]}]
set_input_delay -clock clk -clock_fall -max 4.0 $codes
set_input_delay -clock clk -clock_fall -min 0.33 $codes

# register bus and reset from logic on the same clock, a fifth of the period each way
set host_inputs [get_ports {rst_n bus_sel bus_we bus_addr[*] bus_wdata[*]}]
set_input_delay -clock clk -max 10.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs
set host_outputs [get_ports {bus_rdata[*] dout1[*] dout2[*]}]
set_output_delay -clock clk -max 10.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# The forcing and the test switches must settle before the strobe that follows the falling
# edge, so they are timed against that edge with 2 ns to spare.
set analog_outputs [get_ports {test_short test_reset force_en[*] force_val[*]}]
set_output_delay -clock clk -clock_fall -max 2.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 $host_outputs
# 130 um of wire to each comparator's select
set_load 0.03 $analog_outputs
