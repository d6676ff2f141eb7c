signsharecorrelator noise: one bank in hold, the follower and its ADC load (an estimate)
.include $ROOT/spice/bank.spice

* Even cells on XP and odd cells on XN, as a balanced code would set them. Every cell
* puts exactly one Cs on each bus either way, so the load and the noise do not depend
* on the pattern.
xbank inp inn vcm folp foln on off on 0
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ on off on off on off on off on off on off on off on off
+ on off on off on off on off on off on off on off on off
+ on off on off on off on off on off on off on off on off
+ on off on off on off on off on off on off on off on off
+ off on off on off on off on off on off on off on off on
+ off on off on off on off on off on off on off on off on
+ off on off on off on off on off on off on off on off on
+ off on off on off on off on off on off on off on off on
+ bank

xfollower folp foln outp outn ibias vdd 0 follower

* ADC sampling capacitors, 200 fF each, and the output wires, as in the top level
xload_p outp 0 cap_cmim w=11.5u l=11.5u
xload_n outn 0 cap_cmim w=11.5u l=11.5u
cwire_outp outp 0 25f
cwire_outn outn 0 25f

* supplies, bias and gate levels
vvdd vdd 0 {vdd}
ibias ibias 0 10u
von on 0 {vdrv}
voff off 0 0

* inputs and VCM through 100 ohm
vinp inp_src 0 0.25
rinp inp_src inp 100
vinn inn_src 0 0.25
rinn inn_src inn 100
vvcm vcm_src 0 0.25
rvcm vcm_src vcm 100

* The held bus has no DC path, and leakage of a few hundred pA (2 nA at fast_hot) would
* pull it far above VCM in the operating point. These noiseless resistors hold it within
* 2 mV of VCM, the level of a zero correlation. With the bus's 7 pF their corner lies
* near 23 kHz, three decades below the band that holds the output noise.
rhold_p folp vcm 1meg noisy=0
rhold_n foln vcm 1meg noisy=0

* differential test current into the bus, used by the ac run only
iprobe_p 0 folp dc 0 ac 1
iprobe_n foln 0 dc 0 ac 1

* one Cs on its own, which must keep the size of the sample cell's Cp and Cn
xcs_probe cs_probe 0 cap_cmim w=8.1u l=8.1u mm_ok=0
vcs_probe cs_probe 0 dc 0 ac 1

* KLU refuses .noise
.options sparse

.control
set noaskquit

* start from an empty file, so that a failed run leaves no figures behind
echo > noise_bench.txt

* bus capacitance, follower gain and Cs at 1 MHz, where the bus is purely capacitive
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_bus = imag(2 / v(folp, foln)) / omega
let c_sample = abs(imag(i(vcs_probe))) / omega
let follower_gain = mag(v(outp, outn) / v(folp, foln))
echo "c_bus $&c_bus" > noise_bench.txt
echo "c_sample $&c_sample" >> noise_bench.txt
echo "follower_gain $&follower_gain" >> noise_bench.txt

* hold-phase output noise
* The band runs from 1 kHz to 100 GHz, more than two decades above the follower's output
* pole (near 0.4 GHz with its own 300 fF and the ADC load). .noise needs an input source
* with an AC value, though only the output figure is used.
alter vinp acmag = 1
noise v(outp, outn) vinp dec 20 1k 100g
setplot noise2
echo "output_noise $&onoise_total" >> noise_bench.txt
.endc
.end
