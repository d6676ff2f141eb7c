signsharecorrelator model cell: one sample cell and its driver slice share onto a fixed load, one mismatch seed
.include $MISMATCH_HEADER
.include blocks.spice
.include cell_stimulus.spice

vvdrv vdrv 0 {vdrv}
vvdd vdd 0 {vdd}

* inputs and VCM through 100 ohm, with a bank's input lines
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 0.25
rvcm vcm_src vcm 100
cinp inp 0 861f
cinn inn 0 861f

xslice strobe_n ph1e_n ph1_n xpi_n xni_n s se xp xn vdrv 0 driver_slice
xcell inp inn vcm busp busn s se xp xn zero 0 sample_cell

* gate lines across the cell, 30 um at 0.2 fF/um
cs s 0 6f
cse se 0 6f
cxp xp 0 6f
cxn xn 0 6f

* The load stands for the rest of a bank's bus, 6.4 pF a side, so that the cell's own Cs
* sets its gain as in the bank. It and its reset switches draw no mismatch, and the reset
* switches are wide enough to clear it within a pass.
xload_p busp 0 cap_cmim w=65u l=65u mm_ok=0
xload_n busn 0 cap_cmim w=65u l=65u mm_ok=0
xreset_p busp rst vcm 0 sg13_lv_nmos w=20u l=0.13u mm_ok=0
xreset_n busn rst vcm 0 sg13_lv_nmos w=20u l=0.13u mm_ok=0

* The cell's share of the load is a few millivolts and its offset a few microvolts, so this
* run keeps the reference tolerance.
.options reltol=1e-4
.tran 0.1n {passes*pass} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata cell.dat v(busp) v(busn)
.endc
.end
