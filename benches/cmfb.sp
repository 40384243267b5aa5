cmfb: pull current per side against the sensed output common mode

* ibcmfb is sunk as sense_bias sinks it, and cmc drives a copy of the core's cmc diode
vdd vdd 0 {vdd}
vref vcmref 0 1.5
voutp outp 0 1.5
eoutn outn 0 outp 0 1
ibias ibcmfb 0 10u
vmeter cmc cmcload 0
xdiode cmcload cmcload 0 0 sg13_hv_nmos w=10u l=2u ng=2
xcmfb outp outn vcmref cmc ibcmfb vdd 0 vdd 0 sense_cmfb

* The core copies cmc three times into each side. The floor and ceiling are taken at the
* ends of the output swing, the low and high points 50 mV either side of vcmref.
.control
dc voutp 1.05 1.95 5m
let pull_ua = 3e6 * i(vmeter)
meas dc pull_low_ua find pull_ua at=1.45
meas dc pull_high_ua find pull_ua at=1.55
meas dc pull_floor_ua find pull_ua at=1.1
meas dc pull_ceiling_ua find pull_ua at=1.9
.endc
.end
