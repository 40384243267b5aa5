quiescent: idle supply current at three input common modes, from one transient
.include benches/fixture.spice
.include cells/sense_channel.spice

* zero shunt current, input common mode 0 for 5 us, then -50 mV and +100 mV for 10 us each
* The first plateau starts from the operating point, so it is settled from the start, and
* the supply current settles within 5 us of each step, before the last 5 us are averaged.
vdd vdd 0 {vdd}
vmeter vdd vddchannel 0
vret ret 0 pwl(0 0 5u 0 5.01u -0.05 15u -0.05 15.01u 0.1 25u 0.1)
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vddchannel 0
+ sense_channel
xload outp outn 0 bench_load

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(pa) v(ret) v(outp) v(outn) v(vcmref) i(vmeter)
tran 10n 25u 0 200n
let vcm = (v(pa) + v(ret)) / 2
let vocm = (v(outp) + v(outn)) / 2 - v(vcmref)
let idd = i(vmeter)
wrdata quiescent.txt vcm vocm idd
.endc
.end
