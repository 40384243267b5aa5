* sense channel top level

.subckt sense_channel sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd
+ vdd vss
xchannel sensep sensen outp outn outp outn vcmref iref tap_high tap_low comp_low power_on vddd vdd vss
+ sense_channel_open
.ends sense_channel

* The core outputs are brought out apart from the output nets, so that a bench can break
* the loop there. sense_channel ties them together.
.subckt sense_channel_open sensep sensen outp outn coreoutp coreoutn vcmref iref
+ tap_high tap_low comp_low power_on vddd vdd vss
xnet sensep sensen sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo outp outn vss sense_gain_network
xselect sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo inp inn tap_high_hv tap_low_hv
+ comp_low_hv comp_high_hv vss sense_gain_select
xcore inp inn coreoutp coreoutn cmc ibcore power_on_hv power_off_hv vdd vss sense_amp_core
xload outp outn vss sense_gain_load
xcmfb outp outn vcmref cmc ibcmfb power_on_hv power_off_hv vdd vss sense_cmfb
xbias iref ibcore ibcmfb power_on_hv power_off_hv vdd vss sense_bias

* CONTROLS
* With vddd absent the detector forces each shifter to the state that is safe for its bit.
xdetect vddd force vdd vss sense_vddd_detect
xshift_power_on power_on power_on_hv power_off_hv force vss vddd vdd vss sense_level_shift
xshift_tap_high tap_high tap_high_hv tap_high_hv_b vss force vddd vdd vss sense_level_shift
xshift_tap_low tap_low tap_low_hv tap_low_hv_b force vss vddd vdd vss sense_level_shift
xshift_comp_low comp_low comp_low_hv comp_high_hv force vss vddd vdd vss sense_level_shift

* WIRE LOADS
xwcmc cmc vss cparasitic c=30f
xwibcore ibcore vss cparasitic c=40f
xwibcmfb ibcmfb vss cparasitic c=40f
xwtap_high tap_high_hv vss cparasitic c=30f
xwtap_low tap_low_hv vss cparasitic c=30f
xwcomp_low comp_low_hv vss cparasitic c=40f
xwcomp_high comp_high_hv vss cparasitic c=30f
xwpower_on power_on_hv vss cparasitic c=60f
xwpower_off power_off_hv vss cparasitic c=60f
xwforce force vss cparasitic c=40f
.ends sense_channel_open
