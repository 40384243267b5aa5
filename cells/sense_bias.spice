.subckt sense_bias iref ibcore ibcmfb vdd vss
* Every branch sinks current, so vdd has no connection here.

* REFERENCE BRANCH
XMRC iref iref gate vss sg13_hv_nmos w=20u l=2u     ; cascode diode, sets the bottom VDS of every copy
XMR gate gate vss vss sg13_hv_nmos w=32u l=8u       ; long L and 256 um2 for matching

* CORE CURRENT
XMCC ibcore iref core vss sg13_hv_nmos w=20u l=2u
XMC core gate vss vss sg13_hv_nmos w=32u l=8u

* CMFB CURRENT
XMFC ibcmfb iref cmfb vss sg13_hv_nmos w=20u l=2u
XMF cmfb gate vss vss sg13_hv_nmos w=32u l=8u

.ends sense_bias
