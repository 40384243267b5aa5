vddd_detect: the vddd detector and four level shifters, vdd ramping with the logic supply absent
.include cells/sense_vddd_detect.spice
.include cells/sense_level_shift.spice
.param supply_ramp=1u
.param release_at={supply_ramp + 30u}
.param word_at={release_at + 10u}
.param loss_at={word_at + 5u}
.param hold_at={loss_at + 30u}
.param hold_step={hold_at + 15u}
.param record_end={hold_step + 15u}
.param edge=2u
.param logic_low=1.08
.param logic_high=1.32

* vdd ramps with vddd and every logic pin at 0 V, and the detector must force the safe word.
* vddd then rises and the shifters follow their pins, which sit at 0 V. The logic then drives
* the opposite of the safe word, and vddd collapses with the pins, so that the detector has to
* turn every latch over from its unsafe state at full vdd. vddd comes back last, held at the
* low and then at the high end of the logic's range for the detector's current.
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vmeter vdd vdddetect 0
vlogic vddd 0 pwl(0 0 {release_at} 0 {release_at + edge} {vddd} {loss_at} {vddd}
+ {loss_at + edge} 0 {hold_at} 0 {hold_at + edge} {logic_low} {hold_step} {logic_low}
+ {hold_step + edge} {logic_high})
vword word 0 pwl(0 0 {word_at} 0 {word_at + 1n} {vddd} {loss_at} {vddd} {loss_at + edge} 0)
rpower_on word power_on 1k
rtap_high 0 tap_high 1k
rtap_low word tap_low 1k
rcomp_low word comp_low 1k

* CHANNEL CONTROLS
xdetect vddd force vdddetect 0 sense_vddd_detect
xshift_power_on power_on power_on_hv power_off_hv force 0 vddd vdd 0 sense_level_shift
xshift_tap_high tap_high tap_high_hv tap_high_hv_b 0 force vddd vdd 0 sense_level_shift
xshift_tap_low tap_low tap_low_hv tap_low_hv_b force 0 vddd vdd 0 sense_level_shift
xshift_comp_low comp_low comp_low_hv comp_high_hv force 0 vddd vdd 0 sense_level_shift
cforce force 0 40f
cpower_on power_on_hv 0 0.3p
cpower_off power_off_hv 0 0.3p
ctap_high tap_high_hv 0 0.3p
ctap_high_b tap_high_hv_b 0 0.3p
ctap_low tap_low_hv 0 0.3p
ctap_low_b tap_low_hv_b 0 0.3p
ccomp_low comp_low_hv 0 0.3p
ccomp_high comp_high_hv 0 0.3p

* THRESHOLD
* A second detector on a steady vdd is swept in vddd after the transient, for its threshold.
* Its current over the logic's range is an operating point, printed beside the transient's.
vdd_sweep vdd_sweep 0 {vdd}
vmeter_sweep vdd_sweep vdddetect_sweep 0
vsweep vddd_sweep 0 0
xdetect_sweep vddd_sweep force_sweep vdddetect_sweep 0 sense_vddd_detect

.csparam vdd_level = {vdd}
.csparam vddd_level = {vddd}
.csparam ramp_end = {supply_ramp}
.csparam release_at = {release_at}
.csparam word_at = {word_at}
.csparam loss_at = {loss_at}
.csparam hold_at = {hold_at}
.csparam hold_step = {hold_step}
.csparam record_end = {record_end}
.csparam logic_low = {logic_low}
.csparam logic_high = {logic_high}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save vdd vddd force power_on_hv tap_high_hv tap_low_hv comp_low_hv vmeter#branch
+ force_sweep vmeter_sweep#branch
* the 50 ns cap keeps the timing figures to a small fraction of a microsecond on the 1 ms ramp
tran 10n $&record_end 0 50n
let supply = v(vdd)
let logic = v(vddd)
let vforce = v(force)
let power_on_out = v(power_on_hv)
let tap_high_out = v(tap_high_hv)
let tap_low_out = v(tap_low_hv)
let comp_low_out = v(comp_low_hv)
let idetect = i(vmeter)
wrdata vddd_detect.txt supply logic vforce power_on_out tap_high_out tap_low_out comp_low_out
+ idetect
dc vsweep 0 1.5 1m
let sweep_force = v(force_sweep)
let sweep_idetect = i(vmeter_sweep)
wrdata vddd_detect_sweep.txt sweep_force sweep_idetect
setplot const
let index = vector(1)
setscale index
wrdata vddd_detect_params.txt vdd_level vddd_level ramp_end release_at word_at loss_at
+ hold_at hold_step logic_low logic_high
.endc
.end
