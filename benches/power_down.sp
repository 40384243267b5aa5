power_down: supply current with the channel powered down and the logic supply present
.include benches/fixture.spice
.include cells/sense_channel.spice
.param power_off_at=2u
.param record_end=32u

* The channel starts powered up and power_on falls at the pin through the logic's impedance.
* The vdd pin and the iref pin are metered, the bench references are not.
vdd vdd 0 {vdd}
vmeter vdd vddchannel 0
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref irefsource vdd 0 bench_refs
vmeter_iref irefsource iref 0
xcontrols tap_high tap_low comp_low power_on_held vddd 0 bench_controls
vpower_on power_on_logic 0 pwl(0 {vddd} {power_off_at} {vddd} {power_off_at + 0.5n} 0)
rpower_on power_on_logic power_on {logic_impedance}
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vddchannel 0
+ sense_channel
xload outp outn 0 bench_load

.csparam power_off_at = {power_off_at}
.csparam record_end = {record_end}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save outp outn vmeter#branch vmeter_iref#branch
tran 10n $&record_end 0 0.2u
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let idd = i(vmeter)
let iref = i(vmeter_iref)
wrdata power_down.txt vod vcm idd iref
setplot const
let index = vector(1)
setscale index
wrdata power_down_params.txt power_off_at
.endc
.end
