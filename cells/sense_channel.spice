* sense channel top level
.subckt sense_channel sensep sensen outp outn vcmref iref vdd vss
xnet sensep sensen sump sumn outp outn vss sense_gain_network
xcore sump sumn outp outn cmc ibcore vdd vss sense_amp_core
xcmfb outp outn vcmref cmc ibcmfb vdd vss sense_cmfb
xbias iref ibcore ibcmfb vdd vss sense_bias

* wire loads
xwcmc cmc vss cparasitic c=30f
xwibcore ibcore vss cparasitic c=40f
xwibcmfb ibcmfb vss cparasitic c=40f
.ends sense_channel
