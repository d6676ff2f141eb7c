# High ring clocked straight from its gate
# The tree builder puts a root and a leaf buffer behind every clock gate. The high ring's
# eight flip-flops launch the strobes, and those two levels cost about 0.2 ns of the
# strobes' 1.5 ns at the slow corner. The gate drives its eight flip-flops itself instead,
# which is Liberty's fan-out limit, and is sized up for the load.
set gate_net [[ord::get_db_block] findNet {gated_clk\[4\]}]
if {$gate_net eq "NULL"} {
  error "no net gated_clk\[4\] after clock tree synthesis"
}

proc tree_sinks {net buffers_name} {
  upvar $buffers_name buffers
  set sinks {}
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} {
      continue
    }
    set inst [$iterm getInst]
    if {[string match clkbuf_* [$inst getName]]} {
      lappend buffers $inst
      set output [$inst findITerm X]
      lappend sinks {*}[tree_sinks [$output getNet] buffers]
    } else {
      lappend sinks $iterm
    }
  }
  return $sinks
}

set buffers {}
set sinks [tree_sinks $gate_net buffers]
set gates {}
foreach iterm [$gate_net getITerms] {
  if {[$iterm isOutputSignal]} {
    lappend gates [$iterm getInst]
  }
}
if {[llength $sinks] != 8 || [llength $gates] != 1} {
  error "gated_clk\[4\] has [llength $gates] drivers and [llength $sinks] sinks, expected 1 and 8"
}

foreach sink $sinks {
  $sink disconnect
  $sink connect $gate_net
}
set nets {}
foreach buffer $buffers {
  lappend nets [[$buffer findITerm X] getNet]
  odb::dbInst_destroy $buffer
}
foreach net $nets {
  if {[llength [$net getITerms]] != 0} {
    error "[$net getName] still has loads after the high ring moved"
  }
  odb::dbNet_destroy $net
}
replace_cell [[lindex $gates 0] getName] sg13g2_and2_2
puts "high ring: [llength $buffers] clock buffers removed, [llength $sinks] flip-flops on\
  [[lindex $gates 0] getName]"

# High ring's gate on the clock port
# The gate and its enable latch take CLK at the port instead of a leaf of the tree, which
# takes the root and leaf buffers (about 0.33 ns at the slow corner) off the strobes' path
# as well. The enable comes from flip-flops on the tree's leaves, so it still moves well
# after the latch has closed. STA's latch and clock-gating checks cover both.
set gate [lindex $gates 0]
set clock_pin {}
set latch {}
foreach iterm [$gate getITerms] {
  if {![$iterm isInputSignal]} {
    continue
  }
  set driver {}
  foreach other [[$iterm getNet] getITerms] {
    if {[$other isOutputSignal]} {
      set driver [$other getInst]
    }
  }
  if {$driver ne {} && [string match sg13g2_dllrq* [[$driver getMaster] getName]]} {
    set latch $driver
  } else {
    set clock_pin $iterm
  }
}
if {$latch eq {} || $clock_pin eq {}} {
  error "[$gate getName] has no enable latch and clock input"
}
set port_net [[ord::get_db_block] findNet clk]
if {$port_net eq "NULL"} {
  error "no net clk at the clock port"
}
foreach iterm [list $clock_pin [$latch findITerm GATE_N]] {
  $iterm disconnect
  $iterm connect $port_net
}
puts "high ring: [$gate getName] and [$latch getName] on the clock port"

# timing repair with the finished tree
# SKIP_CTS_REPAIR_TIMING leaves the repair to this point, after the changes above.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
