# babreg trim logic constraints
current_design babreg_trim

# trim clock from the tester, 200 kHz
create_clock -name trim_clk -period 5000 [get_ports trim_clk]
set_clock_uncertainty -setup 0.2 [get_clocks trim_clk]
set_clock_uncertainty -hold 0.05 [get_clocks trim_clk]

# drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# tester pins
# The tester drives RST_N, TRIM_EN and FUSE_CODE from its own TRIM_CLK pattern
# and is given the first fifth of the cycle, down to a change at the edge
# itself. RST_N and TRIM_EN also pass the synchronisers, so timing them as
# synchronous inputs is the stricter case and adds the recovery and removal
# checks of the clears they drive.
set tester_inputs [get_ports {rst_n trim_en fuse_code[*]}]
set_input_delay -max 1000 -clock trim_clk $tester_inputs
set_input_delay -min 0 -clock trim_clk $tester_inputs

# comparator decision
# CMP can only change once STROBE has risen on a clock edge and the StrongARM
# has resolved, so it is given the same fifth of the cycle from that edge. The
# minimum of zero ignores that delay, which is pessimistic for hold.
set_input_delay -max 1000 -clock trim_clk [get_ports cmp]
set_input_delay -min 0 -clock trim_clk [get_ports cmp]

# divider code and strobe
# Half of the cycle is left to the divider, the loop and the comparator, which
# must settle VOUT and decide before the next edge. Neither the analog blocks
# nor the tester need hold time, so every minimum output delay is zero.
set_output_delay -max 2500 -clock trim_clk [get_ports {div_code[*] strobe}]
set_output_delay -min 0 -clock trim_clk [get_ports {div_code[*] strobe}]

# search result
# The tester reads TRIM_CODE and TRIM_DONE on its own strobe, given the same half cycle.
set_output_delay -max 2500 -clock trim_clk [get_ports {trim_code[*] trim_done}]
set_output_delay -min 0 -clock trim_clk [get_ports {trim_code[*] trim_done}]

# power-down
# PD comes from the SoC with no relation to TRIM_CLK and acts through
# asynchronous clears and sets and the code select. When it falls, the search
# stays held until TRIM_EN or RST_N is taken low, so its release needs no
# timing against the clock.
set_false_path -from [get_ports pd]
