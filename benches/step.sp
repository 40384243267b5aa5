step: 1 V differential output step, both directions
.include benches/fixture.spice
.include cells/sense_channel.spice

* shunt voltage -50 mV to +50 mV and back, 10 ns edges
vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa pwl(0 -1 5u -1 5.01u 1 10u 1 10.01u -1 15u -1)
xbench pa ret outp outn vdd 0 bench_channel

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 1n 15u 0 2n
let vshunt = v(pa) - v(ret)
let vod = v(outp) - v(outn)
wrdata step.txt vshunt vod
.endc
.end
