step: 1 V differential output step, both directions
.include benches/fixture.spice
.include cells/sense_channel.spice

* shunt voltage +-50 mV in the high gain (+-111 mV in the low gain) and back, 10 ns edges,
* 1.5 us a step
* the final value is the mean of each step's last 0.5 us, and a step still leaving the band
* in that window fails, which keeps any settling up to 1 us readable in full
vdd vdd 0 {vdd}
vret ret 0 0
.param step_current={0.5 / nominal_gain / 50m}
ipa ret pa pwl(0 {-step_current} 0.2u {-step_current} 0.21u {step_current} 1.7u {step_current}
+ 1.71u {-step_current} 3.2u {-step_current})
xbench pa ret outp outn vdd 0 bench_channel

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save pa ret outp outn
* the band crossing is interpolated between time points, and the 2 ns cap sets its resolution
tran 1n 3.2u 0 2n
let vshunt = v(pa) - v(ret)
let vod = v(outp) - v(outn)
wrdata step.txt vshunt vod
.endc
.end
