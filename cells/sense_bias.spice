.subckt sense_bias iref ibcore ibcmfb power_on_hv power_off_hv vdd vss

* POWER-DOWN
* The iref pin is opened rather than shunted, so the radio's source sits in compliance and
* delivers nothing. A PMOS passes the pin's 2 V or so at every corner with its gate at vss.
xon ref power_off_hv iref vdd sg13_hv_pmos w=4u l=0.4u ng=1    ; about 10 mV at 10 uA
xoff_gate gate power_off_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; every mirror output off

* REFERENCE BRANCH
XMRC ref ref gate vss sg13_hv_nmos w=20u l=2u ng=2     ; cascode diode, sets the bottom VDS of every copy
XMR gate gate vss vss sg13_hv_nmos w=32u l=8u ng=4       ; long L and 256 um2 for matching

* CORE CURRENT
XMCC ibcore ref core vss sg13_hv_nmos w=20u l=2u ng=2
XMC core gate vss vss sg13_hv_nmos w=32u l=8u ng=4

* CMFB CURRENT
XMFC ibcmfb ref cmfb vss sg13_hv_nmos w=20u l=2u ng=2
XMF cmfb gate vss vss sg13_hv_nmos w=32u l=8u ng=4

.ends sense_bias
