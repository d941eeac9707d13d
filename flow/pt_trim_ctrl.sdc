# flow/pt_trim_ctrl.sdc: timing constraints of Peltrim's trim logic (rtl/pt_trim_ctrl.sv) in the
# stock OpenROAD flow (flow/config.mk, flow/run.sh). Times in ns, capacitance in pF.
#
# The block sits beside the analog macros: pt_cmp (the trim comparator) and pt_trim (the trim
# network's switch decoder). Its clock is the chip's 50 kHz trim clock.

current_design pt_trim_ctrl

set period_ns 20000.0
create_clock -name clk -period $period_ns [get_ports clk]
# An allowance for the on-chip clock's jitter; tiny against the period, it only keeps margin in
# the flow's repair.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Timing derate for sign-off: 5% early and late on cells and on nets, data and clock.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- Drivers and loads
# Logic inputs are taken as driven by kit cells: buf_2 for the chip's signals, the comparator's
# own output stage (inv_2, cells/pt_cmp.spice) for cmp_out. Outputs drive a few kit-cell gate inputs in pt_trim's
# decoder or pt_cmp plus their wiring: 20 fF each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {clk rst_n start mode[*] votes[*] otp_code[*] otp_tc[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports cmp_out]
set_load 0.020 [all_outputs]

# ---- Inputs
# cmp_out: pt_cmp's StrongARM evaluates when cmp_clk rises, at the falling edge of clk, and its
# SR latch holds the decision until the next decision. pt_cmp's decision-time row allows 200 ns
# (CLK to OUT at 0.5 mV; Peltrim architecture, Budgets: Comparator); the rising edge that reads
# it comes half a period (10 us) after the fall.
set_input_delay -clock clk -clock_fall -max 200.0 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports cmp_out]

# otp_code and otp_tc: the fuses' levels, static from power-up; timed from the rising edge so that
# the combinational paths to trim and tc are held to the outputs' budget below.
set_input_delay -clock clk -max 0.0 [get_ports {otp_code[*] otp_tc[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {otp_code[*] otp_tc[*]}]

# start, mode, votes and rst_n are asynchronous to clk:
#  - start is the tester's level; two flops (start_sync) synchronise it, and only the first of
#    them sees the port.
#  - mode and votes are the tester's levels too. They are set before start rises and held until
#    the edge that takes the start (two clocks and more later), the only edge at which the
#    registers read them, so they are static at every edge where they matter.
#  - rst_n is the chip's power-on reset, asserted asynchronously and released at any time. On
#    the first clock after its release every register but start_sync[0] has its reset value as
#    its next state (start_sync and start_prev reset high, so no start edge is seen and the state
#    stays S_IDLE); start_sync[0] samples start, which it exists to do. A release inside a flop's
#    recovery or removal window therefore leaves each register at its reset value.
# None has a timing relation to clk, so none gets a clocked check. Each is referred to clk
# with a zero delay only so that no input is left unconstrained, and that check is replaced by a
# bound: 100 ns (0.5% of the period) from the pin to the flops' D, SET_B and RESET_B, with no
# clock latency counted, which keeps the nets short and buffered. The hold and removal checks
# are removed: an edge with no relation to clk has no hold time to keep.
set async_inputs [get_ports {start mode[*] votes[*] rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 100.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- Outputs
# trim, tc, cmp_en, done, trim_active, tc_active, decision and valid change just after a rising
# edge. pt_trim's string and VREF
# settle over the first half period (10 us); the logic is given 100 ns of it (1%), so the output
# delay is the period less 100 ns. No hold requirement on the analog side: -min 0.
set out_budget_ns 100.0
set level_outputs [get_ports {trim[*] tc[*] cmp_en done trim_active tc_active decision valid}]
set_output_delay -clock clk -max [expr {$period_ns - $out_budget_ns}] $level_outputs
set_output_delay -clock clk -min 0.0 $level_outputs

# cmp_clk = cmp_phase & ~clk rises at the falling edge of clk. cmp_phase, from the rising edge,
# must be settled before that fall for the AND to be glitch-free; it is given the same 100 ns
# budget, counted to the falling edge it gates (half a period less 100 ns). The -min 0 holds the
# strobe's rise to after clk's fall. The other side of the gate, that cmp_phase changes only
# after clk's rise has closed it, is no check here: OpenSTA infers no clock-gating check on this
# gate (it drives an output port, not a register), with its gated-clock checks on or off.
set_output_delay -clock clk -clock_fall -max [expr {$period_ns / 2.0 - $out_budget_ns}] \
    [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_clk]
