signsharecorrelator model share: the extracted bank shares one sampled pattern onto its load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include share_bank.spice

* Seven passes of 43 ns, each: reset, the +1 cells sample in one window and the -1 cells in
* the next, then RST opens, ZERO closes and the crossbar shares. The passes hold +/-200,
* +/-100, +/-50 and 0 mV, and in the last one VDRV steps by 50 mV.
.param pass=43n vstep=0.05 passes=7

* the bus load of the whole circuit: the FOL wire estimate, the follower with its ADC loads
* and output wires, and the other bank at rest with SEL off
cwire_folp folp 0 25f
cwire_foln foln 0 25f
vvdd vdd 0 {vdd}
ibias ibias 0 10u
xfollower folp foln outp outn ibias vdd 0 follower
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
cwire_outp outp 0 25f
cwire_outn outn 0 25f
* The other bank at rest with SEL off loads each FOL line with 2.54 fF (an AC run of the
* extracted bank at tt, 2.51 to 2.56 fF at the three corners). Its capacitance stands in for
* it here, because its idle devices took 40% of this run's CPU.
cother_p folp 0 2.54f
cother_n foln 0 2.54f

* The gate lines that stay on in hold (SEL, ZERO, XP, XN) swing to the driver supply, which
* steps in the last pass, as the drivers' outputs would.
vdrv_line vdrv_line 0 pwl(0 {vdrv} {(passes-1)*pass+40n} {vdrv} {(passes-1)*pass+40.1n} {vdrv+vstep})
bsel sel 0 v=v(vdrv_line)
bzero zero 0 v=v(zero_on)*v(vdrv_line)
bshare_p share_p 0 v=v(share_on)*v(vdrv_line)
bshare_n share_n 0 v=v(share_on)*v(vdrv_line)

* inputs and VCM through 100 ohm
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 0.25
rvcm vcm_src vcm 100

.save v(folp) v(foln) v(outp) v(outn)
* The small passes are read to a few microvolts, so this run takes the reference tolerance.
* At tt with ngspice's default reltol of 1e-3 the full-scale gain read 0.1% higher and the
* +/-50 mV passes 0.06 mV further above the full-scale line, for 27% less CPU.
.options reltol=1e-4
.tran 0.1n {(passes-1)*pass+49n} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata share.dat v(folp) v(foln) v(outp) v(outn)
.endc
.end
