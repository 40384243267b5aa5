core_gain: open-loop differential gain of the core with its real loads
.include benches/fixture.spice
.include cells/sense_channel.spice
.include cells/sense_gain_network.spice
.include cells/sense_gain_select.spice
.include cells/sense_gain_load.spice
.include cells/sense_level_shift.spice
.include cells/sense_cmfb.spice
.include cells/sense_bias.spice
.include cells/sense_vddd_detect.spice

* The loop stays closed, so the common-mode loop holds the outputs and no
* offset can rail them. The gain is the output over the summing-node error.
vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa dc 0 ac 1
xbench pa ret outp outn vdd 0 bench_channel

.control
ac lin 1 100 100
let vod = v(outp) - v(outn)
let vid = v(xbench.xdut.xchannel.inp) - v(xbench.xdut.xchannel.inn)
let a_dm = abs(vod / vid)
let phase_deg = 180 / pi * cph(vod / vid)
echo "a_dm = $&a_dm"
echo "a_dm_phase_deg = $&phase_deg"
.endc
.end
