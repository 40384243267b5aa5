supply: idle supply current at the vdd pin, from a transient
.include benches/fixture.spice
.include cells/sense_channel.spice

* the channel's own vdd pin is metered, the bench references are not
vdd vdd 0 {vdd}
vmeter vdd vddchannel 0
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vddchannel 0
+ sense_channel
xload outp outn 0 bench_load

.control
option method=gear reltol=1e-4
tran 10n 20u 0 50n
meas tran idd avg i(vmeter) from=15u to=20u
let idd_ma = idd * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
