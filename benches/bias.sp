bias: ibcore and ibcmfb against the 10 uA reference

* each output sinks from a copy of the PMOS diode that takes it in its own cell
vdd vdd 0 {vdd}
iref vdd iref 10u
vmcore vdd corediode 0
xcore ibcore ibcore corediode corediode sg13_hv_pmos w=20u l=2u ng=2
vmcmfb vdd cmfbdiode 0
xcmfb ibcmfb ibcmfb cmfbdiode cmfbdiode sg13_hv_pmos w=20u l=2u ng=2
xbias iref ibcore ibcmfb vdd 0 vdd 0 sense_bias

.control
option method=gear
tran 10n 20u 0 50n
meas tran ibcore avg i(vmcore) from=15u to=20u
meas tran ibcmfb avg i(vmcmfb) from=15u to=20u
let ibcore_error_pct = (ibcore / 10u - 1) * 100
let ibcmfb_error_pct = (ibcmfb / 10u - 1) * 100
echo "ibcore_error_pct = $&ibcore_error_pct"
echo "ibcmfb_error_pct = $&ibcmfb_error_pct"
.endc
.end
