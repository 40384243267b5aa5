mode_change: wakes and gain changes through the gain-select logic, from power-down to ready in both gains, with vdd present or arriving late and dipping
.include benches/fixture.spice
.include cells/sense_channel.spice
.param supply_ramp=1u
.param clock_period=50n
.param clock_delay=20n
.param clock_edge=2n
.param logic_delay=0.3n
.param logic_edge=0.5n
.param max_step=5n

* START-UP COUNT
* With startup_cycles above zero the RTL is compiled with that STARTUP_CYCLES in place of its
* own, for the runs that judge only the gain changes. Those runs raise enable_req 0.1 us after
* the reset release, and their record is shorter by the difference of the counts.
.param startup_cycles=0

* REQUEST TIMES
* With the RTL's own count the channel stays powered down for 2 us after the reset release,
* and ready rises within 20 us of the later of enable_req and vdd's arrival. Each change takes
* under 1 us to ready, so every plateau holds for at least 0.9 us after its ready. The last
* 0.5 us of a plateau sets its final value, and the post script fails a request that comes
* before its ready. Every request keeps the clock phase of enable_req, 20 ns before a rising
* edge.
.param enable_at={startup_cycles > 0 ? supply_ramp + 100n : supply_ramp + 2u}
.param wake_allowance={startup_cycles > 0 ? (startup_cycles + 3) * clock_period : 20u}
.param wake_from={supply_case ? vdd_start + supply_ramp : enable_at}
.param request_low={wake_from + wake_allowance + 1u}
.param second_at={request_low + 2u}
.param request_high={supply_case ? second_at + 100u : second_at}
.param record_end={supply_case ? dip_end + wake_allowance + 1u : request_high + 2u}

* SUPPLY CASE
* With supply_case = 1 the logic and references are up first, and vdd ramps vdd_delay after
* enable_req. The channel then wakes, changes to the low gain, and vdd dips to dip_level and
* returns, so that a second wake follows in the low gain. Otherwise vdd ramps from t = 0 and
* the dip lies beyond the record.
.param supply_case=0
.param vdd_delay=25u
.param dip_level=2.0
.param dip_edge=1u
.param dip_hold=5u
.param vdd_start={supply_case ? enable_at + vdd_delay : 0}
.param dip_start={supply_case ? second_at : second_at + 100u}
.param dip_end={dip_start + 2 * dip_edge + dip_hold}

* SUPPLY GOOD
* The radio's power-good of vdd, high while vdd is at or above good_level, as the logic
* sees it: a logic edge and the logic's source impedance.
.param good_level=3.0
.param good_rise={vdd_start + supply_ramp * good_level / vdd}
.param good_fall={dip_start + dip_edge * (vdd - good_level) / (vdd - dip_level)}
.param good_return={dip_start + dip_edge + dip_hold + dip_edge * (good_level - dip_level) / (vdd - dip_level)}

* LATE IREF
* With iref_delay above zero the iref source is held at zero until that long after power_on
* rises, then ramps over reference_ramp, as in the start-up bench. power_on rises at the third
* clock edge after enable_req, and the post script checks that it did.
.param iref_delay=0
.param reference_ramp=1u
.param power_on_edge={enable_at + clock_delay + 2 * clock_period}
.param iref_start={iref_delay > 0 ? power_on_edge + iref_delay : 0}
.param iref_from={iref_delay > 0 ? iref_start : vdd_start}
.param iref_rise={iref_delay > 0 ? reference_ramp : supply_ramp}

* SUPPLY, SHUNT AND REFERENCES
* The shunt holds 70 mV from 1 us. It ramps, because ngspice finds no operating point for the
* unpowered channel with 70 mV at its pins (slow, -40 C). The iref source follows the supply
* so that the mirror never forces its diode below ground.
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + supply_ramp} {vdd} {dip_start} {vdd}
+ {dip_start + dip_edge} {dip_level} {dip_end - dip_edge} {dip_level} {dip_end} {vdd})
vret ret 0 0
ipa ret pa pwl(0 0 {supply_ramp} 1.4)
xshunt pa ret sensep sensen bench_shunt
vcm vcmsrc 0 1.5
rcm vcmsrc vcmref 10k
iset irefdiode 0 pwl(0 0 {iref_from} 0 {iref_from + iref_rise} 10u)
xmdiode irefdiode irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xmout iref irefdiode vdd vdd sg13_hv_pmos w=4u l=2u ng=1

* LOGIC INPUTS
* The clock runs from the start, because tap_low and comp_low clear only on a clock while
* reset is held. Its rising edges come 20 ns after the reset release and after each request.
* It is a sine through vddd/2 where a 2 ns edge from clock_delay would cross it, rising and
* falling. A sine sets no breakpoints, and the grid below sets two a period, 10 ps after each
* crossing, so that the input bridge sees each edge at its time and the time steps in between
* need not restart from a tenth of a 2 ns edge four times a period.
vlogic vddd 0 {vddd}
.param clock_cross={clock_delay + clock_edge / 2}
vclock clk 0 sin({vddd / 2} {vddd / 2} {1 / clock_period} 0 0 {-360 * clock_cross / clock_period})
vgrid clock_grid 0 pwl(0 0 {clock_period} 0) r=0 td={clock_cross + 10p}
rgrid clock_grid 0 1meg
vreset rst_n 0 pwl(0 0 {supply_ramp} 0 {supply_ramp + clock_edge} {vddd})
vrequest request 0 pwl(0 0 {request_low} 0 {request_low + clock_edge} {vddd}
+ {request_high} {vddd} {request_high + clock_edge} 0)
venable enable 0 pwl(0 0 {enable_at} 0 {enable_at + clock_edge} {vddd})
vsupply_good supply_good_logic 0 pwl(0 0 {good_rise} 0 {good_rise + logic_edge} {vddd}
+ {good_fall} {vddd} {good_fall + logic_edge} 0 {good_return} 0 {good_return + logic_edge} {vddd})
rsupply_good supply_good_logic supply_good {logic_impedance}
ainputs [clk rst_n request enable supply_good] [clk_d rst_n_d request_d enable_d supply_good_d]
+ logic_in
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p

* GAIN-SELECT LOGIC
* Icarus takes the module's ports in their declared order, inputs first
actrl [clk_d rst_n_d request_d enable_d supply_good_d]
+ [tap_high_d tap_low_d comp_low_d gain_low_d power_on_d ready_d] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["sense_gain_ctrl.vvp"] delay={logic_delay}
aoutputs [tap_high_d tap_low_d comp_low_d power_on_d ready_d]
+ [tap_high_logic tap_low_logic comp_low_logic power_on_logic ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2}
+ t_rise={logic_edge} t_fall={logic_edge}
rtap_high tap_high_logic tap_high {logic_impedance}
rtap_low tap_low_logic tap_low {logic_impedance}
rcomp_low comp_low_logic comp_low {logic_impedance}
rpower_on power_on_logic power_on {logic_impedance}

* CHANNEL
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vdd 0 sense_channel
xload outp outn 0 bench_load

.csparam vddd_level = {vddd}
.csparam record_end = {record_end}
.csparam max_step = {max_step}
.csparam iref_delay_s = {iref_delay}
.csparam iref_start_s = {iref_start}
.csparam startup_override = {startup_cycles}
.csparam supply_case_flag = {supply_case}
.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* RTL
* The RTL is copied and compiled in each run, and the post script reads its counts from the
* copy and from the compiled image. d_cosim only warns about a missing image and then hangs,
* so a failed compile ends the run here.
shell rm -f sense_gain_ctrl.vvp sense_gain_ctrl.sv mode_change.txt mode_change_params.txt
shell cp $ROOT/rtl/sense_gain_ctrl.sv sense_gain_ctrl.sv
if $&startup_override > 0
  set startup_count = "$&startup_override"
  shell iverilog -g2012 -Psense_gain_ctrl.STARTUP_CYCLES=$startup_count -o sense_gain_ctrl.vvp $ROOT/benches/timescale.v sense_gain_ctrl.sv
else
  shell iverilog -g2012 -o sense_gain_ctrl.vvp $ROOT/benches/timescale.v sense_gain_ctrl.sv
end
if $shellstatus <> 0
  echo "error: the RTL did not compile"
  quit 1
end

* The logic can count a different clock from the one fed at some step caps, so the post
* script checks the counts in every run.
save pa ret outp outn vcmref vdd clk rst_n request enable supply_good ready tap_high_logic
+ tap_low_logic comp_low_logic power_on_logic
tran 1n $&record_end 0 $&max_step
let vshunt = v(pa) - v(ret)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let tap_high = v(tap_high_logic)
let tap_low = v(tap_low_logic)
let comp_low = v(comp_low_logic)
let power_on = v(power_on_logic)
wrdata mode_change.txt vshunt vod vocm vcmref vdd clk rst_n request enable supply_good ready
+ tap_high tap_low comp_low power_on
setplot const
let index = vector(1)
setscale index
wrdata mode_change_params.txt vddd_level iref_delay_s iref_start_s startup_override
+ supply_case_flag
.endc
.end
