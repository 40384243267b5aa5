track: full-scale staircase of shunt currents through the whole channel
.include benches/fixture.spice
.include cells/sense_channel.spice

* -80 to +80 mV in 20 mV steps, 2 us a step, 10 ns edges
vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa pwl(0 0 4u 0 4.01u -1.6 6u -1.6 6.01u -1.2 8u -1.2 8.01u -0.8 10u -0.8
+ 10.01u -0.4 12u -0.4 12.01u 0 14u 0 14.01u 0.4 16u 0.4 16.01u 0.8 18u 0.8
+ 18.01u 1.2 20u 1.2 20.01u 1.6 22u 1.6)
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xdut sensep sensen outp outn vcmref iref vdd 0 sense_channel
cloadp outp 0 5p
cloadn outn 0 5p

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 2n 22u 0 5n
let vshunt = v(pa) - v(ret)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcmref)
wrdata track.txt vshunt vod vocm
.endc
.end
