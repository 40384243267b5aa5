track: full-scale staircase of shunt currents through the whole channel
.include benches/fixture.spice
.include cells/sense_channel.spice

* -80 to +80 mV in 20 mV steps, 2 us a step, 10 ns edges
vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa pwl(0 0 0.5u 0 0.51u -1.6 2.5u -1.6 2.51u -1.2 4.5u -1.2 4.51u -0.8 6.5u -0.8
+ 6.51u -0.4 8.5u -0.4 8.51u 0 10.5u 0 10.51u 0.4 12.5u 0.4 12.51u 0.8 14.5u 0.8
+ 14.51u 1.2 16.5u 1.2 16.51u 1.6 18.5u 1.6)
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vdd 0
+ sense_channel
xload outp outn 0 bench_load

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save pa ret outp outn vcmref
* the truncation-error control resolves the edges, and the 50 ns cap binds only on the
* settled part of each step
tran 2n 18.5u 0 50n
let vshunt = v(pa) - v(ret)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcmref)
wrdata track.txt vshunt vod vocm
.endc
.end
