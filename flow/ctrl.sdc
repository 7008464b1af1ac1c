# ctrl: timing constraints for the stock OpenROAD flow (flow/run.sh). Times in ns, loads in pF.
# clk at 1 MHz: the wide range, the faster of the two (narrow runs at 250 kHz, four times the period).
current_design ctrl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# on-chip variation: 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and wide are pins, asynchronous to clk and synchronised inside; they are timed against clk anyway
# (input delay 20% of the period, as a budget for the source) so that the recovery and removal of the
# clears and the paths en -> bias_en, wide -> bias_wide, rdy stay bounded
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -max $io_delay -clock clk [get_ports {en wide}]
set_input_delay -min 0.0 -clock clk [get_ports {en wide}]
set_output_delay $io_delay -clock clk [get_ports {bias_en bias_wide ph_en rdy}]

# the pins come from the bench through 200 ohm with 2 ns edges; the outputs drive the bias bank's
# switches, the clock generator's enable and the rdy pin: 20 fF each
set_input_transition 2.0 [get_ports {clk en wide}]
set_load 0.02 [get_ports {bias_en bias_wide ph_en rdy}]
