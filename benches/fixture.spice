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

* channel in its bench: shunt, references, ADC loads
.subckt bench_channel pa ret outp outn vdd vss
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd vss bench_refs
xdut sensep sensen outp outn vcmref iref vdd vss sense_channel
xload outp outn vss bench_load
.ends bench_channel
