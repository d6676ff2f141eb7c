signsharecorrelator model offset: the extracted bank shares a zero input onto its load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include offset_bank.spice

* One pass of the share run at 0 mV, from the operating point and without the VDRV step.
.param pass=43n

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
* it here, because its idle devices took 40% of the share run's CPU.
cother_p folp 0 2.54f
cother_n foln 0 2.54f

* The gate lines that stay on in hold (SEL, ZERO, XP, XN) swing to the driver supply.
vdrv_line vdrv_line 0 {vdrv}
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
* At reltol 1e-4 the share run's 0 mV pass read -0.043 or -0.112 mV at tt as the pass before
* it held -50 or +50 mV, and -0.073 and -0.082 mV at 1e-5, so the static offset takes 1e-5.
.options reltol=1e-5
.tran 0.1n {pass} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata offset.dat v(folp) v(foln) v(outp) v(outn)
.endc
.end
