# ------------------------------------------------------------------
# fskd_sync.sdc  timing constraints of the word logic
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------
# Recovered bit clock at 5 Mbps at most. It is high for the monoflop
# time Td, which is 145 ns at most.
create_clock -name clk -period 200 -waveform {0 145} [get_ports clk]

# ------------------------------------------------------------------
# Port environment
# ------------------------------------------------------------------
set_input_transition 0.2   [all_inputs]
set_load             0.010 [all_outputs]

# ------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------
# Before the clock tree this is '-clock clk'. Once the tree is built the
# delays count from the registers' mean clock arrival.
set outside [at_mean_arrival clk]

# data is launched by a register on the falling edge of clk
set_input_delay  -max 5   {*}$outside -clock_fall [get_ports data]
set_input_delay  -min 0.5 {*}$outside -clock_fall [get_ports data]

# The reset is asserted asynchronously. Its release is timed as if it
# came from a register on the rising edge, so that recovery and removal
# keep a bound.
set_input_delay  -max 5   {*}$outside [get_ports rst_n]
set_input_delay  -min 0.5 {*}$outside [get_ports rst_n]

# The carrier detect clears the logic asynchronously. No clk runs while cd
# is low, and cd must open the monoflop's set gate before ckin rises, so
# its release comes at least one set-path delay (ckin to clk) before the
# first clk edge. It is timed as recovery against that edge, from the
# clock's edge at the port. The set path takes 0.86 ns at slow and
# 0.35 ns at fast (model block runs with the cd gate), so the timing run
# at the slow Liberty allows 0.75 ns and every other run 0.3 ns.
set set_path 0.3
if {[info exists ::env(FLOW_CORNER_LIB)] && [string match *slow* [file tail $::env(FLOW_CORNER_LIB)]]} {
    set set_path 0.75
}
set_input_delay  -max [expr {200 - $set_path}] -clock clk [get_ports cd]
set_input_delay  -min 5 -clock clk [get_ports cd]

# The outputs are sampled on the next rising edge
set_output_delay -max 20  {*}$outside [get_ports {locked word[*] word_valid}]
set_output_delay -min 0   {*}$outside [get_ports {locked word[*] word_valid}]

# ------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
