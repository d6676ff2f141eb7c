signsharecorrelator model comparator: trip point at the output and the follower's offset, one mismatch seed
.include $MISMATCH_HEADER
.include blocks.spice

* The instances come in the comparator bench's order, so that a seed draws the same die.
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias vss 10u

vinp sp vss dc 0.25
vinn sn vss dc 0.25
rinp sp folp 100
rinn sn foln 100

xfollower folp foln outp outn ibias vdd vss follower

xloadp outp vss cap_cmim w=11.5u l=11.5u
xloadn outn vss cap_cmim w=11.5u l=11.5u
cwire_outp outp vss 25f
cwire_outn outn vss 25f

vclk clks vss pulse(0 {vdd} 2n 100p 100p 10n 100n)
rclk clks clk 50
cwire_clk clk vss 20f
xcomparator outp outn clk q qb vdd vss strongarm
cwire_q q vss 40f

.options method=gear reltol=1e-4

* Each step holds the input from the operating point, clocks the comparator once and reads
* Q at the end of the clock pulse, as the first decision after a symbol of idle. alter
* leaves the parsed circuit and so its mismatch as drawn. The first step, at zero input,
* also gives the follower pair's offset.
.control
let low = -12.8e-3
let high = 12.8e-3
let step = 0
echo > comparator.txt
while step < 8
  let middle = (low + high) / 2
  let plus = 0.25 + middle / 2
  let minus = 0.25 - middle / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 0.5n 6n 0 1n
  meas tran outp_start find v(outp) at=2n
  meas tran outn_start find v(outn) at=2n
  meas tran q_end find v(q) at=6n
  let output = outp_start - outn_start
  let vdd_level = v(vdd)[0]
  echo "$&middle $&output $&q_end $&vdd_level" >> comparator.txt
  if q_end > vdd_level / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
rusage all
.endc
.end
