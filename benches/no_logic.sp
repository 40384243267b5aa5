no_logic: vdd ramps from zero with the logic supply absent
.include benches/fixture.spice
.include cells/sense_channel.spice
.param supply_ramp=1u
.param record_end={supply_ramp + 25u}
.param max_step={supply_ramp > 10u ? 5u : 0.2u}

* vddd and every logic pin sit at 0 V, the pins through the logic's impedance. The iref
* source follows the supply so that its mirror never forces its diode below ground.
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vmeter vdd vddchannel 0
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
vcm vcmsrc 0 1.5
rcm vcmsrc vcmref 10k
iset irefdiode 0 pwl(0 0 {supply_ramp} 10u)
xmdiode irefdiode irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xmout irefsource irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
vmeter_iref irefsource iref 0
vlogic vddd 0 0
rtap_high vddd tap_high {logic_impedance}
rtap_low vddd tap_low {logic_impedance}
rcomp_low vddd comp_low {logic_impedance}
rpower_on vddd power_on {logic_impedance}
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vddchannel 0
+ sense_channel
xload outp outn 0 bench_load

* A slow ramp runs with long steps, and this grid of breakpoints keeps the record fine after
* the ramp, where its figures are read.
vgrid grid 0 pulse(0 1 {supply_ramp} 10n 10n 0.5u 1u)
rgrid grid 0 1meg

.csparam ramp_end = {supply_ramp}
.csparam record_end = {record_end}
.csparam max_step = {max_step}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save vdd vmeter#branch vmeter_iref#branch xdut.xchannel.power_on_hv xdut.xchannel.tap_high_hv
+ xdut.xchannel.tap_low_hv xdut.xchannel.comp_low_hv
tran 10n $&record_end 0 $&max_step
let idd = i(vmeter)
let iref = i(vmeter_iref)
let power_on_hv = v(xdut.xchannel.power_on_hv)
let tap_high_hv = v(xdut.xchannel.tap_high_hv)
let tap_low_hv = v(xdut.xchannel.tap_low_hv)
let comp_low_hv = v(xdut.xchannel.comp_low_hv)
let supply = v(vdd)
wrdata no_logic.txt supply idd iref power_on_hv tap_high_hv tap_low_hv comp_low_hv
setplot const
let index = vector(1)
setscale index
wrdata no_logic_params.txt ramp_end
.endc
.end
