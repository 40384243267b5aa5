* bench sense network and references

* the ADC's sampling capacitor on each output, connected only while it tracks
.param cload=5p

.subckt bench_load outp outn vss
cloadp outp vss {cload}
cloadn outn vss {cload}
.ends bench_load

* shunt in the PA ground return, Kelvin leads to the sense pins
.subckt bench_shunt pa ret sensep sensen
rshunt pa ret 50m
rleadp pa sensep 2
rleadn ret sensen 2
.ends bench_shunt

* vcmref through 10 kohm, iref from a PMOS mirror off vdd
.subckt bench_refs vcmref iref vdd vss vcm=1.5
vcm vcmsrc vss {vcm}
rcm vcmsrc vcmref 10k
iset irefdiode vss 10u
xmdiode irefdiode irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xmout iref irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
.ends bench_refs

* the gain in force, 0 for 10 V/V (the reset state) and 1 for 4.5 V/V
.param gain_low=0
.param vddd=1.2

* full scale at the sense pins, and the shunt current (50 mohm) that gives it
.param full_scale={gain_low ? 0.1778 : 0.08}
.param nominal_gain={gain_low ? 4.5 : 10}
.param shunt_full_scale={full_scale / 50m}

* the logic's output impedance, and its three controls held in the gain that gain_low selects
* with the channel powered up unless power_on is 0
.param logic_impedance=1k
.param power_on=1

.subckt bench_controls tap_high tap_low comp_low power_on vddd vss
vlogic vddd vss {vddd}
vtap_high tap_high_src vss {gain_low ? 0 : vddd}
vtap_low tap_low_src vss {gain_low ? vddd : 0}
vcomp_low comp_low_src vss {gain_low ? vddd : 0}
rtap_high tap_high_src tap_high {logic_impedance}
rtap_low tap_low_src tap_low {logic_impedance}
rcomp_low comp_low_src comp_low {logic_impedance}
vpower_on power_on_src vss {power_on ? vddd : 0}
rpower_on power_on_src power_on {logic_impedance}
.ends bench_controls

* channel in its bench: shunt, references, ADC loads
.subckt bench_channel pa ret outp outn vdd vss
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd vss bench_refs
xcontrols tap_high tap_low comp_low power_on vddd vss bench_controls
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vdd vss
+ sense_channel
xload outp outn vss bench_load
.ends bench_channel
