loop: differential and common-mode loop gain by double injection at the core outputs
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn ap an vcmref iref tap_high tap_low comp_low power_on vddd vdd 0
+ sense_channel_open
xload outp outn 0 bench_load

* injection: a = core side, b = load side
vzp outp ap dc 0 ac 0
vzn outn an dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* differential voltage, then differential current
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
ac dec 20 1k 1g
let tv = -(v(ap) - v(an)) / (v(outp) - v(outn))
wrdata loop_dm_v.txt tv
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 20 1k 1g
let iab = -(i(vzp) - i(vzn))
let ti = -iab / (iab + 1)
wrdata loop_dm_i.txt ti

* common mode, same pair of runs
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 1k 1g
let tv = -(v(ap) + v(an)) / (v(outp) + v(outn))
wrdata loop_cm_v.txt tv
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 20 1k 1g
let iab = -(i(vzp) + i(vzn))
let ti = -iab / (iab + 1)
wrdata loop_cm_i.txt ti
.endc
.end
