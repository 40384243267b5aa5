gain: end-point gain over +-80 mV at three input common modes
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xbench pa ret outp outn vdd 0 bench_channel

* One DC sweep of the shunt's return for each end point, so that every point starts
* from its neighbour's solution. The return sits at the common mode less half the
* shunt voltage, and the second sweep point (common mode +50 mV) is not used.
.control
set wr_singlescale
set wr_vecnames
alter ipa dc = -1.6
dc vret -0.01 0.14 0.05
let vsense_low = v(pa) - v(ret)
let vout_low = v(outp) - v(outn)
alter ipa dc = 1.6
dc vret -0.09 0.06 0.05
let vsense_high = v(pa) - v(ret)
let vout_high = v(outp) - v(outn)

setplot const
let vsense = vector(6)
let vout = vector(6)
let vcm = vector(6)
let k = 0
let point = 0
foreach cm -0.05 0 0.1
  let vcm[k] = $cm
  let vsense[k] = dc1.vsense_low[point]
  let vout[k] = dc1.vout_low[point]
  let vcm[k + 1] = $cm
  let vsense[k + 1] = dc2.vsense_high[point]
  let vout[k + 1] = dc2.vout_high[point]
  let k = k + 2
  let point = point + 1
  if point = 2
    let point = 3
  end
end
let index = vector(6)
setscale index
wrdata gain.txt vcm vsense vout
.endc
.end
