level_shift: one level shifter, a rise and a fall of its logic input
.include cells/sense_level_shift.spice

* the input rises at 0.5 us and falls at 2.5 us, and each state is held 2 us, so that its
* supply current is averaged from 1 us after the edge
vdd vdd 0 {vdd}
vmeter vdd vddcell 0
vddd vddd 0 {vddd}
vmeter_logic vddd vdddcell 0
vlogic logic 0 pwl(0 0 0.5u 0 0.502u {vddd} 2.5u {vddd} 2.502u 0 4.5u 0)
rlogic logic in 1k
xdut in out out_b 0 0 vdddcell vddcell 0 sense_level_shift
cout out 0 0.3p
cout_b out_b 0 0.3p

.csparam vdd_level = {vdd}
.csparam vddd_level = {vddd}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save in out out_b vmeter#branch vmeter_logic#branch
* the 0.1 ns cap sets the resolution of the interpolated crossings
tran 0.1n 4.5u 0 0.1n
let vin = v(in)
let vout = v(out)
let vout_b = v(out_b)
let idd = i(vmeter)
let iddd = i(vmeter_logic)
wrdata level_shift.txt vin vout vout_b idd iddd
setplot const
let index = vector(1)
setscale index
wrdata level_shift_params.txt vdd_level vddd_level
.endc
.end
