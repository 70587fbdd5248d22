# ------------------------------------------------------------------
# shuttle.sdc    constraints of the shuttle test block
# ------------------------------------------------------------------

current_design shuttle

# register chain clock
set period 5.0
create_clock -name chain_clock -period $period [get_ports chain_clk]

# ports of the chain
set_input_delay  [expr {0.2 * $period}] -clock chain_clock [get_ports chain_d]
set_output_delay [expr {0.2 * $period}] -clock chain_clock [get_ports chain_q]

# The ring, the voter and the filter are not clocked, so their ports bound only
# the combinational paths through the voter and the filter.
set_max_delay 2.0 -from [get_ports {vote_a vote_b vote_c}] -to [get_ports vote_y]
set_max_delay 2.0 -from [get_ports filter_a] -to [get_ports filter_x]
