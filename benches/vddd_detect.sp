vddd_detect: the vddd detector and four level shifters, vdd ramping with the logic supply absent, a sag of vddd and the lowest vddd that the shifters follow
.include cells/sense_vddd_detect.spice
.include cells/sense_level_shift.spice
.param supply_ramp=1u
.param release_at={supply_ramp + 30u}
.param word_at={release_at + 10u}
.param loss_at={word_at + 5u}
.param hold_at={loss_at + 30u}
.param hold_step={hold_at + 15u}
.param logic_end={hold_step + 15u}
.param edge=2u
.param logic_low=1.08
.param logic_high=1.32

* sag with the logic held in reset below reset_level
.param sag_level=0.75
.param reset_level=0.9
.param sag_word_at={logic_end + edge + 3u}
.param sag_at={sag_word_at + 5u}
.param reset_at={sag_at + edge * (vddd - reset_level) / (vddd - sag_level)}
.param sag_bottom={sag_at + edge}
.param sag_end={sag_bottom + 10u}
.param clear_at={sag_end + edge + 5u}

* staircase of the follow search, 1.0 V down to 0.65 V
.param follow_start={clear_at + 3u}
.param follow_period=2.5u
.param follow_top=1.0
.param follow_step=25m
.param follow_levels=15
.param follow_edge=50n
.param record_end={follow_start + follow_levels * follow_period}

* vdd ramps with vddd and every logic pin at 0 V, and the detector must force the safe word.
* vddd then rises and the shifters follow their pins, which sit at 0 V. The logic then drives
* the opposite of the safe word, and vddd collapses with the pins, so that the detector has to
* turn every latch over from its unsafe state at full vdd. vddd comes back, held at the low and
* then at the high end of the logic's range for the detector's current.
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vmeter vdd vdddetect 0
vlogic vddd_base 0 pwl(0 0 {release_at} 0 {release_at + edge} {vddd} {loss_at} {vddd}
+ {loss_at + edge} 0 {hold_at} 0 {hold_at + edge} {logic_low} {hold_step} {logic_low}
+ {hold_step + edge} {logic_high} {logic_end} {logic_high} {logic_end + edge} {vddd}
+ {sag_at} {vddd} {sag_bottom} {sag_level} {sag_end} {sag_level} {sag_end + edge} {vddd}
+ {follow_start - 0.5u} {vddd} {follow_start} {follow_top})

* The logic then drives the opposite of the safe word again, and vddd sags. The radio's
* power-on reset holds the logic in reset below reset_level, so the pins take the reset word
* as vddd passes it, and its high bit follows vddd down and back up.
vword_level word_level 0 pwl(0 0 {word_at} 0 {word_at + 1n} 1 {loss_at + edge} 1
+ {loss_at + edge + 1n} 0 {sag_word_at} 0 {sag_word_at + 1n} 1 {reset_at} 1 {reset_at + 1n} 0)
vtap_high_level tap_high_level 0 pwl(0 0 {reset_at} 0 {reset_at + 1n} 1 {clear_at} 1
+ {clear_at + 1n} 0)

* FOLLOW SEARCH
* Last, vddd steps down from follow_top by follow_step each follow_period, and every pin rises
* and falls once on each level. Four pulse sources in series with vlogic count the levels in
* binary, and their edges coincide, so each step is one straight ramp.
vstep_bit0 step_1 vddd_base pulse(0 {-follow_step} {follow_start + follow_period}
+ {follow_edge} {follow_edge} {follow_period - follow_edge} {2 * follow_period})
vstep_bit1 step_2 step_1 pulse(0 {-2 * follow_step} {follow_start + 2 * follow_period}
+ {follow_edge} {follow_edge} {2 * follow_period - follow_edge} {4 * follow_period})
vstep_bit2 step_3 step_2 pulse(0 {-4 * follow_step} {follow_start + 4 * follow_period}
+ {follow_edge} {follow_edge} {4 * follow_period - follow_edge} {8 * follow_period})
vstep_bit3 vddd step_3 pulse(0 {-8 * follow_step} {follow_start + 8 * follow_period}
+ {follow_edge} {follow_edge} {8 * follow_period - follow_edge} {16 * follow_period})
vtoggle toggle 0 pulse(0 1 {follow_start + 0.05 * follow_period} 1n 1n
+ {0.5 * follow_period - 1n} {follow_period})

* LOGIC PINS
* Each pin is its logic level times vddd, through the logic's impedance.
bword word 0 v = v(vddd) * (v(word_level) + v(toggle))
btap_high tap_high_word 0 v = v(vddd) * (v(tap_high_level) + v(toggle))
rpower_on word power_on 1k
rtap_high tap_high_word tap_high 1k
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
.csparam logic_end = {logic_end}
.csparam sag_word_at = {sag_word_at}
.csparam sag_at = {sag_at}
.csparam reset_at = {reset_at}
.csparam sag_bottom = {sag_bottom}
.csparam sag_end = {sag_end}
.csparam clear_at = {clear_at}
.csparam sag_level = {sag_level}
.csparam reset_level = {reset_level}
.csparam follow_start = {follow_start}
.csparam follow_period = {follow_period}
.csparam follow_top = {follow_top}
.csparam follow_step = {follow_step}
.csparam follow_levels = {follow_levels}
.csparam record_end = {record_end}
.csparam logic_low = {logic_low}
.csparam logic_high = {logic_high}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save vdd vddd word force power_on_hv tap_high_hv tap_low_hv comp_low_hv vmeter#branch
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
let pin = v(word)
wrdata vddd_detect.txt supply logic vforce power_on_out tap_high_out tap_low_out comp_low_out
+ idetect pin
dc vsweep 0 1.5 1m
let sweep_force = v(force_sweep)
let sweep_idetect = i(vmeter_sweep)
wrdata vddd_detect_sweep.txt sweep_force sweep_idetect
setplot const
let index = vector(1)
setscale index
wrdata vddd_detect_params.txt vdd_level vddd_level ramp_end release_at word_at loss_at
+ hold_at hold_step logic_low logic_high logic_end sag_word_at sag_at reset_at sag_bottom
+ sag_end clear_at sag_level reset_level follow_start follow_period follow_top follow_step
+ follow_levels
.endc
.end
