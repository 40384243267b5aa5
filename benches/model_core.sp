model_core: open-loop curve and input noise of the core with its real loads
.include benches/fixture.spice
.include cells/sense_cmfb.spice
.include cells/sense_bias.spice

* The summing nodes are driven, and their common mode follows the network's divider of
* the input and output common modes as it does in the loop. sense_cmfb and sense_bias
* close the core's common-mode loop, because the core alone has none.
vdd vdd 0 {vdd}
xrefs vcmref iref vdd 0 bench_refs
vin in 0 0
vdm dm 0 dc 0 ac 1
bcm cm 0 v = ({ratio} * v(in) + 0.5 * (v(outp) + v(outn))) / (1 + {ratio})
esump sump cm dm 0 0.5
esumn sumn cm dm 0 -0.5

* the network loads the outputs through Rf and Cf, its summing nodes held by the drive
xnet in in sump sumn outp outn 0 sense_gain_network
xcore sump sumn outp outn cmc ibcore vdd 0 sense_amp_core
xcmfb outp outn vcmref cmc ibcmfb vdd 0 sense_cmfb
xbias iref ibcore ibcmfb vdd 0 sense_bias
xwcmc cmc 0 cparasitic c=30f
xwibcore ibcore 0 cparasitic c=40f
xwibcmfb ibcmfb 0 cparasitic c=40f
cloadp outp 0 5p
cloadn outn 0 5p

* Variables from the command line: the input common modes, the low, high and step of
* the differential sweep, and with noise = 1 the offset at which the noise is taken.
.control
set wr_singlescale
set wr_vecnames

* OPEN-LOOP CURVE AT EACH INPUT COMMON MODE
compose levels values $levels
let count = length(levels)
let k = 0
while k < count
  if count > 1
    let level = levels[k]
  else
    let level = levels
  end
  alter vin dc = $&level
  dc vdm $low $high $step
  let vid = v(sump) - v(sumn)
  let vod = v(outp) - v(outn)
  let vocm = 0.5 * (v(outp) + v(outn))
  let vicm = 0.5 * (v(sump) + v(sumn))
  let vin = v(in)
  set file = core_curve_{$&k}.txt
  wrdata $file vid vod vocm vicm vin
  setplot const
  let k = k + 1
end

* INPUT NOISE AT 0 V COMMON MODE, OUTPUTS BALANCED
if $noise = 1
  alter vin dc = 0
  alter vdm dc = $offset
  noise v(outp,outn) vdm dec 20 500 2meg
  setplot previous
  wrdata core_noise.txt inoise_spectrum
end
.endc
.end
