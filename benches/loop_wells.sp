loop_wells: the loop bench on the core schematic with its signal n-wells to substrate
.include benches/fixture.spice
.include cells/sense_channel.spice
.include benches/sense_amp_core_wells.spice

* Magic's extraction of the kit holds no n-well capacitance, so this channel takes the
* schematic core with the drawn wells as junctions to vss.
.subckt sense_channel_wells sensep sensen outp outn coreoutp coreoutn vcmref iref
+ tap_high tap_low comp_low power_on vddd vdd vss
xnet sensep sensen sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo outp outn vss sense_gain_network
xselect sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo inp inn tap_high_hv tap_low_hv
+ comp_low_hv comp_high_hv vss sense_gain_select
xcore inp inn coreoutp coreoutn cmc ibcore power_on_hv power_off_hv vdd vss sense_amp_core_wells
xload outp outn vss sense_gain_load
xdetect vddd force vdd vss sense_vddd_detect
xshift_power_on power_on power_on_hv power_off_hv force vss vddd vdd vss sense_level_shift
xshift_tap_high tap_high tap_high_hv tap_high_hv_b vss force vddd vdd vss sense_level_shift
xshift_tap_low tap_low tap_low_hv tap_low_hv_b force vss vddd vdd vss sense_level_shift
xshift_comp_low comp_low comp_low_hv comp_high_hv force vss vddd vdd vss sense_level_shift
xwtap_high tap_high_hv vss cparasitic c=30f
xwtap_low tap_low_hv vss cparasitic c=30f
xwcomp_low comp_low_hv vss cparasitic c=40f
xwcomp_high comp_high_hv vss cparasitic c=30f
xwpower_on power_on_hv vss cparasitic c=60f
xwpower_off power_off_hv vss cparasitic c=60f
xwforce force vss cparasitic c=40f
xcmfb outp outn vcmref cmc ibcmfb power_on_hv power_off_hv vdd vss sense_cmfb
xbias iref ibcore ibcmfb power_on_hv power_off_hv vdd vss sense_bias
xwcmc cmc vss cparasitic c=30f
xwibcore ibcore vss cparasitic c=40f
xwibcmfb ibcmfb vss cparasitic c=40f
.ends sense_channel_wells

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensep sensen bench_shunt
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn ap an vcmref iref tap_high tap_low comp_low power_on vddd vdd 0
+ sense_channel_wells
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
