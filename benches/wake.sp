wake: power_on rises after the channel has been powered down, the shunt near full scale
.include benches/fixture.spice
.include cells/sense_channel.spice
.param idd_quiescent=0.94m
.param wake_shunt={0.9 * shunt_full_scale}

* The outputs discharge through the gain network with a time constant of up to 4.4 us (slow,
* -40 C, common mode), so power_on stays low for ten of them before it rises. power_off_hold=0
* starts from the powered-down operating point instead, which ngspice does not find, so that
* start is not used (design note "Wake with shunt current").
.param power_off_at=1u
.param power_off_hold=45u
.param power_on_at={power_off_hold > 0 ? power_off_at + power_off_hold : 2u}
.param power_on_start={power_off_hold > 0 ? vddd : 0}

* References and the logic supply are present throughout. The record runs 25 us past the
* rise, so that a wake at the 20 us limit still shows the 5 us hold that the start-up checks
* ask for.
vdd vdd 0 {vdd}
vmeter vdd vddchannel 0
vret ret 0 0
ipa ret pa {wake_shunt}
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on_held vddd 0 bench_controls
vpower_on power_on_logic 0 pwl(0 {power_on_start} {power_off_at} {power_on_start}
+ {power_off_at + 0.5n} 0 {power_on_at} 0 {power_on_at + 0.5n} {vddd})
rpower_on power_on_logic power_on {logic_impedance}
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vddchannel 0
+ sense_channel
xload outp outn 0 bench_load

.tran 10n {power_on_at + 25u} 0 0.2u
.csparam power_on_at = {power_on_at}
.csparam idd_quiescent = {idd_quiescent}
.csparam nominal_gain = {nominal_gain}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save outp outn vcmref pa ret vmeter#branch
run
let vocm = (v(outp) + v(outn)) / 2 - v(vcmref)
let vod = v(outp) - v(outn)
let idd = i(vmeter)
let vshunt = v(pa) - v(ret)
wrdata wake.txt vocm vod idd vshunt
setplot const
let index = vector(1)
setscale index
wrdata wake_params.txt power_on_at idd_quiescent nominal_gain
.endc
.end
