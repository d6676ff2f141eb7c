* sequencer outputs after CLK, the flow's strobe budget at the corner
* Only the slow corner runs at 1.14 V, so the supply picks its 1.5 ns. A run at any other
* corner with that supply (ff at 1.14 V) sets seq_delay again after this line.
.param seq_delay = {vdd < 1.17 ? 1.5n : 1.1n}
