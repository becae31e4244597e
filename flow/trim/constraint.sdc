current_design kumsid_trim

set clk_period 3906.25

create_clock -name CLK -period $clk_period [get_ports CLK]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TESTER INPUTS
# The tester program drives TEST, TRIM and RST_N between 0.1 and 0.4 of the period after
# CLK rises, away from the edge that the registers use.
set tester_inputs [get_ports {TEST TRIM[*] RST_N}]
set_input_delay -clock CLK -min [expr 0.1 * $clk_period] $tester_inputs
set_input_delay -clock CLK -max [expr 0.4 * $clk_period] $tester_inputs

# BITSTREAM
# BIT comes from the capture latch, which takes the decision when P2 rises some tens of ns after
# CLK falls. The window allows 5% of duty-cycle error and a slow latch.
set_input_delay -clock CLK -min [expr 0.45 * $clk_period] [get_ports BIT]
set_input_delay -clock CLK -max [expr 0.6 * $clk_period] [get_ports BIT]

# OUTPUTS
# The trim capacitors take the DAC's tree output in P1 and P2, so DAC must settle within the first
# half of the cycle, while P1 holds. CODE and DONE get the same budget.
set_output_delay -clock CLK -min 0 [all_outputs]
set_output_delay -clock CLK -max [expr 0.5 * $clk_period] [all_outputs]
