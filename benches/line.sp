Bank-wide gate line: the line buffer driving one bank's ZERO line
.param tc=7.8125n t0=1n vcm=0.25

* supplies
vdrv vdrv 0 {vdrv}
vss vss 0 0
vvcm vcm 0 {vcm}

* sequencer output on VDD, high for one chip, 100 ps edges
vin zero_in 0 pulse(0 {vdd} {t0} 100p 100p {tc-100p} {4*tc})
* its line, as the flow loads it. The source drives it ideally.
cline_zero_in zero_in 0 150f

xbuffer zero_in zero vdrv vss line_buffer

* load: the gates of the 128 zero switches with their channels at VCM, as in hold, and
* the drawn bank's 1550 um of line at 0.2 fF/um. The switches are a load only, so one instance with m
* stands for all of them.
xswitches vcm zero vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=128
cwire zero 0 310f

.tran 5p {t0+2*tc}
.options method=gear reltol=1e-4

.control
save v(vdrv) v(zero_in) v(zero)
run

* from the input's half swing to 90% of the output's swing, rising and falling
let half = 0.5*v(vdrv)[0]
let high = 0.9*v(vdrv)[0]
let low = 0.1*v(vdrv)[0]
meas tran t_in_rise when v(zero_in)=half rise=1 > /dev/null
meas tran t_in_fall when v(zero_in)=half fall=1 > /dev/null
meas tran t_out_rise when v(zero)=high rise=1 > /dev/null
meas tran t_out_fall when v(zero)=low fall=1 > /dev/null
let rise_ns = (t_out_rise-t_in_rise)*1e9
let fall_ns = (t_out_fall-t_in_fall)*1e9
let line_settle_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns line_settle_ns
.endc
.end
