# Sequencer timing at 128 Mchip/s
set clk_period 7.8125

# Strobe and BANK budgets
# The drivers' phase generator opens each window 1.32 to 1.78 ns after CLK, so STROBE_N
# must settle within 1.5 ns at the slow corner and 1.1 ns at the fast one. The flow loads
# both corners in one session and can hold one budget only. It works to the slow
# corner's 1.5 ns, which binds because fast arrivals are under half the slow ones, and
# flow/sta.tcl then times each corner alone with its own budget set here beforehand.
if {![info exists strobe_budget]} {
  set strobe_budget 1.5
}

# The phase outputs switch only at chips 0 to 3, 8, 12, 16 and 61 to 63, away from every
# sample instant. Each must settle within its chip, so the budget is one chip less 1 ns
# for the line buffer behind it (the line bench's limit) and 1 ns of margin.
set phase_budget [expr {$clk_period - 2.0}]

create_clock -name clk -period $clk_period [get_ports clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The benches drive every input with 100 ps edges.
set_input_transition 0.1 [all_inputs]

# Each output runs across the bank to its driver slices or line buffer, about 0.15 pF
# with the wire.
set_load 0.15 [all_outputs]

# outputs
set strobes [get_ports {strobe_n[*]}]
set_output_delay -clock clk -max [expr {$clk_period - $strobe_budget}] $strobes
set_output_delay -clock clk -min 0 $strobes

# BANK leaves a flip-flop on CLK's falling edge of chip 63 and must settle within the
# strobe budget of that edge, before the new bank's first window. Its minimum delay of
# zero keeps it after that edge, the sample instant of chip 63. At the edge or 0.1 ns
# after it, BANK still ends the old bank's PH1 early, and cell 63's held 200 mV chip moves
# by at most 0.073 mV (0.036% of full scale, against the project's limit of 0.05%), with S
# opening 0.48 ns or more after SE (bank_early bench on the schematic, signoff sim at the
# three corners of correlator.toml and the four of crossed.toml).
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $strobe_budget}] \
  [get_ports bank]
set_output_delay -clock clk -clock_fall -min 0 [get_ports bank]

set phase_outputs [get_ports {xp_a_n[*] xn_a_n[*] xp_b_n[*] xn_b_n[*] zero_a zero_b rst_a
  rst_b sel_a sel_b cmp_clk bit_out bit_valid hold}]
set_output_delay -clock clk -max [expr {$clk_period - $phase_budget}] $phase_outputs
set_output_delay -clock clk -min 0 $phase_outputs

# The minimum output delay of zero asks that no output move before the CLK edge that
# launches it. The drivers last used the old value at the falling edge before, so this
# leaves half a chip of hold margin outside the block.

# inputs
# ROW comes from the receiver's control logic on CLK and is taken only at symbol ends.
# Half a chip of input delay leaves the other half for the path to row_q.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {row[*]}]
set_input_delay -clock clk -min 0 [get_ports {row[*]}]

# CMP_Q comes from the comparator's SR latch a few ns after CMP_CLK rises at chip 8 and is
# captured into BIT at chip 12. It is timed as a one-chip path with half a chip of input
# delay, which is stricter than the three chips it has.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports cmp_q]
set_input_delay -clock clk -min 0 [get_ports cmp_q]

# RST_N asserts asynchronously and drives only the clear pins of the two-flop reset
# synchroniser, which retimes its release. Its recovery and removal checks are therefore
# false paths, and every other reset pin is timed from the synchroniser's second flop.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
