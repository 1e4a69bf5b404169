# Recombination timing constraints

current_design recomb

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# Quantizer codes
# t1 and t2 change 0.56 to 2.63 ns after the clk fall, the window printed by the adc bench on the extracted
# int1 over the four corners (CI of commit 83b7311). They are captured on the next rise.
set_input_delay -clock clk -clock_fall -max 2.63 [get_ports {t1[*] t2[*]}]
set_input_delay -clock clk -clock_fall -min 0.56 [get_ports {t1[*] t2[*]}]

# Synchronous reset
# rst_n is taken as data from logic on clk, with half the period left to its source.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# Static bypass pin
# bypass is asynchronous to clk and enters through a two-register synchroniser, so it is a false path.
set_false_path -from [get_ports bypass]

# Output to the next clk stage
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
