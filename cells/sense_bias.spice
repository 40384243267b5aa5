.subckt sense_bias iref ibcore ibcmfb vdd vss
* Every branch sinks current, so vdd has no connection here.

* REFERENCE BRANCH
XMRC iref iref gate vss sg13_hv_nmos w=20u l=2u ng=2     ; cascode diode, sets the bottom VDS of every copy
XMR gate gate vss vss sg13_hv_nmos w=32u l=8u ng=4       ; long L and 256 um2 for matching

* CORE CURRENT
XMCC ibcore iref core vss sg13_hv_nmos w=20u l=2u ng=2
XMC core gate vss vss sg13_hv_nmos w=32u l=8u ng=4

* CMFB CURRENT
XMFC ibcmfb iref cmfb vss sg13_hv_nmos w=20u l=2u ng=2
XMF cmfb gate vss vss sg13_hv_nmos w=32u l=8u ng=4

.ends sense_bias
