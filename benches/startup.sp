startup: supply ramp from zero, references with the supply or after it
.include benches/fixture.spice
.include cells/sense_channel.spice
.param supply_ramp=1u
.param idd_quiescent=0.94m
.param iref_delay=0 vcmref_delay=0 reference_ramp=1u

* LATE REFERENCES
* A delay holds its reference at zero until that long after the supply ramp, then ramps it
* over reference_ramp. The clock then starts at the last arrival. With both delays at zero
* the waveforms are exactly those of the plain start-up.
.param iref_start={supply_ramp + iref_delay}
.param vcmref_start={supply_ramp + vcmref_delay}
.param late_delay={max(iref_delay, vcmref_delay)}
.param clock_start={late_delay > 0 ? supply_ramp + late_delay + reference_ramp : supply_ramp}
.param max_step={supply_ramp > 10u ? 2u : 0.2u}

* the iref source follows the supply so that the mirror never forces its diode below ground
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vmeter vdd vddchannel 0
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
vcm vcmsrc 0 pwl(0 {vcmref_delay > 0 ? 0 : 1.5} {vcmref_start} {vcmref_delay > 0 ? 0 : 1.5}
+ {vcmref_start + reference_ramp} 1.5)
rcm vcmsrc vcmref 10k
iset irefdiode 0 pwl(0 0 {iref_start} {iref_delay > 0 ? 0 : 10u} {iref_start + reference_ramp} 10u)
xmdiode irefdiode irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xmout iref irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vddchannel 0
+ sense_channel
xload outp outn 0 bench_load

* A slow ramp runs with 2 us steps, and this grid of breakpoints keeps the record fine from
* the ramp's end, where the start-up checks are read. A fast ramp keeps its old time points,
* so its grid starts after the record.
vgrid grid 0 pulse(0 1 {supply_ramp > 10u ? supply_ramp : 1} 10n 10n 0.5u 1u)
rgrid grid 0 1meg

* the record runs 25 us past the last arrival, so that a start-up at the 20 us limit still
* shows the 5 us hold that the post script asks for
.tran 10n {clock_start + 25u} 0 {max_step}
.csparam ramp_end = {clock_start}
.csparam idd_quiescent = {idd_quiescent}
.csparam vcmref_arrival = {vcmref_delay > 0 ? vcmref_start + reference_ramp : 0}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save outp outn vcmref vmeter#branch
run
let vocm = (v(outp) + v(outn)) / 2 - v(vcmref)
let vod = v(outp) - v(outn)
let idd = i(vmeter)
wrdata startup.txt vocm vod idd
setplot const
let index = vector(1)
setscale index
wrdata startup_params.txt ramp_end idd_quiescent vcmref_arrival
.endc
.end
