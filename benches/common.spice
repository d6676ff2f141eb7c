* surroundings of the whole correlator in every whole-circuit bench
.include $ROOT/spice/correlator.spice
.include $ROOT/benches/strobe_delay.spice
.include $ROOT/build/stim/plates.spice

xdut vdd 0 vdrv inp inn vcm ibias clk rst_n row5 row4 row3 row2 row1 row0
+ outp outn bit bit_valid hold correlator

vvdd vdd 0 {vdd}

* inputs through 100 ohm per side
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 0.25
rvcm vcm_src vcm 100

* 128 MHz clock through 50 ohm, 100 ps edges, first rising edge at 2 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.80625n 7.8125n)
rclk clk_src clk 50

ibias ibias 0 10u

* ADC sampling capacitors, 200 fF each
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
