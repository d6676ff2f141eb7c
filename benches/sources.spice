* sources and loads around the correlator: supply, inputs, VCM, clock, bias, ADC pins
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
