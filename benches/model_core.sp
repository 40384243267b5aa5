model_core: open-loop curve and input noise of the core with its real loads
.include benches/fixture.spice
.include cells/sense_cmfb.spice
.include cells/sense_bias.spice

* The summing nodes are driven, and their common mode follows the network's divider of
* the input and output common modes as it does in the loop. sense_cmfb and sense_bias
* close the core's common-mode loop, because the core alone has none.
vdd vdd 0 {vdd}
xrefs vcmref iref vdd 0 bench_refs

* On the core's schematic at -40 C and 3.6 V the sweep's first point fails direct iteration,
* gmin and source stepping, and the transient operating point that ngspice falls back on
* ends unsettled, off the curve. A 1 Tohm shunt from every node to ground lets source
* stepping finish.
.option rshunt=1e12
vdm dm drive dc 0 ac 1
bcm cm 0 v = ({ratio} * v(in) + 0.5 * (v(outp) + v(outn))) / (1 + {ratio})
esump sump cm dm 0 0.5
esumn sumn cm dm 0 -0.5

* The network loads the outputs through the Rf and Cf of the gain in force, its tap held by
* the drive and the other Cf grounded as its switches leave it.
.if (gain_low == 1)
xnet in in sump_high sumn_high sump sumn 0 0 sump sumn outp outn 0 sense_gain_network
.else
xnet in in sump sumn sump_lo sumn_lo sump sumn 0 0 outp outn 0 sense_gain_network
.endif
xcore sump sumn outp outn cmc ibcore vdd 0 vdd 0 sense_amp_core
xcmfb outp outn vcmref cmc ibcmfb vdd 0 vdd 0 sense_cmfb
xbias iref ibcore ibcmfb vdd 0 vdd 0 sense_bias
xwcmc cmc 0 cparasitic c=30f
xwibcore ibcore 0 cparasitic c=40f
xwibcmfb ibcmfb 0 cparasitic c=40f
xload outp outn 0 bench_load

* SWEEP TABLE
* One DC sweep of the counter covers up to three segments, so that only its first point
* needs a cold operating point. Segment k holds the input common mode at level_k and
* drives base_k + pitch_k * count, from the count edge_k on. With servo = 1 that drive is
* the output target and the core's input follows it as target - vod, which samples the
* curve by its output. The model bench sets the table with alter commands.
vcount count 0 0
vedge1 edge1 0 1e9
vedge2 edge2 0 1e9
vlevel0 level0 0 0
vlevel1 level1 0 0
vlevel2 level2 0 0
vbase0 base0 0 0
vbase1 base1 0 0
vbase2 base2 0 0
vpitch0 pitch0 0 0
vpitch1 pitch1 0 0
vpitch2 pitch2 0 0
vservo servo 0 0
bin in 0 v = v(count) < v(edge1) ? v(level0) : (v(count) < v(edge2) ? v(level1) : v(level2))
bdrive drive 0 v = (v(count) < v(edge1) ? v(base0) + v(pitch0) * v(count)
+ : (v(count) < v(edge2) ? v(base1) + v(pitch1) * v(count) : v(base2) + v(pitch2) * v(count)))
+ - v(servo) * (v(outp) - v(outn))
.end
