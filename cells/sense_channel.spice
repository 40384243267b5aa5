* sense channel top level

.subckt sense_channel sensep sensen outp outn vcmref iref vdd vss
xchannel sensep sensen outp outn outp outn vcmref iref vdd vss sense_channel_open
.ends sense_channel

* The core outputs are brought out apart from the output nets, so that a bench can break
* the loop there. sense_channel ties them together.
.subckt sense_channel_open sensep sensen outp outn coreoutp coreoutn vcmref iref vdd vss
xnet sensep sensen sump sumn outp outn vss sense_gain_network
xcore sump sumn coreoutp coreoutn cmc ibcore vdd vss sense_amp_core
xcmfb outp outn vcmref cmc ibcmfb vdd vss sense_cmfb
xbias iref ibcore ibcmfb vdd vss sense_bias

* wire loads
xwcmc cmc vss cparasitic c=30f
xwibcore ibcore vss cparasitic c=40f
xwibcmfb ibcmfb vss cparasitic c=40f
.ends sense_channel_open
