* comparator offset: follower, StrongARM and 200 fF loads, slow ramp trip search

* 50 comparisons at 128 MHz / 8 while FOLP - FOLN ramps from -swing to +swing
.param vcm=0.25 swing=12m period=62.5n count=50
.param ramp_end={count*period}

vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias vss 10u

* input ramp around VCM, 100 ohm per side
vinp sp vss pwl(0 {vcm-swing/2} {ramp_end} {vcm+swing/2})
vinn sn vss pwl(0 {vcm+swing/2} {ramp_end} {vcm-swing/2})
rinp sp folp 100
rinn sn foln 100

xfollower folp foln outp outn ibias vdd vss follower

* ADC sampling capacitors, 200 fF each, and the output wires, as in the top level
xloadp outp vss cap_cmim w=11.5u l=11.5u
xloadn outn vss cap_cmim w=11.5u l=11.5u
cwire_outp outp vss 25f
cwire_outn outn vss 25f

* comparator clock, high in the second half of each period, on its wire from the drivers
vclk clks vss pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clks clk 50
cwire_clk clk vss 20f
xcomparator outp outn clk q qb vdd vss strongarm
cwire_q q vss 40f

.options method=gear reltol=1e-4

.control
save v(clk) v(outp) v(outn) v(q)

* The stop time (count x period plus 10 ns) must cover the last falling edge,
* where the decision is read. The 2 ns step only limits the ramp's sampling,
* since the clock edges bring their own breakpoints.
tran 2n 3.135u

set wr_singlescale
set wr_vecnames
let clk = v(clk)
let diff = v(outp) - v(outn)
let q = v(q)
wrdata comparator_trip.dat clk diff q
.endc
.end
