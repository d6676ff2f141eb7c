signsharecorrelator model follower: the follower pair's DC transfer into its loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vvdd vdd 0 {vdd}
ibias ibias 0 10u
xfollower folp foln outp outn ibias vdd 0 follower
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
cwire_outp outp 0 25f
cwire_outn outn 0 25f

* the bus differential around VCM
vcm vcm 0 0.25
vbus bus 0 0
efolp folp vcm bus 0 0.5
efoln foln vcm bus 0 -0.5

.control
set wr_singlescale
set wr_vecnames
dc vbus -0.2 0.2 0.005
rusage all
wrdata follower.dat v(outp) v(outn)
.endc
.end
