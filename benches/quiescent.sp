quiescent: idle supply current at three input common modes, from one transient
.include benches/fixture.spice
.include cells/sense_channel.spice

* zero shunt current, input common mode 0, then -50 mV, then +100 mV, 20 us each
vdd vdd 0 {vdd}
vmeter vdd vddchannel 0
vret ret 0 pwl(0 0 20u 0 20.01u -0.05 40u -0.05 40.01u 0.1 60u 0.1)
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xdut sensep sensen outp outn vcmref iref vddchannel 0 sense_channel
cloadp outp 0 5p
cloadn outn 0 5p

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 60u 0 50n
let vcm = (v(pa) + v(ret)) / 2
let vocm = (v(outp) + v(outn)) / 2 - v(vcmref)
let idd = i(vmeter)
wrdata quiescent.txt vcm vocm idd
.endc
.end
