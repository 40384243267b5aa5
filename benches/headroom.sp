headroom: end-point gain against input common mode, beyond both ends of the range
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xbench pa ret outp outn vdd 0 bench_channel

.csparam shunt_current = {shunt_full_scale}
.csparam half_scale = {full_scale / 2}

* -300 to +400 mV common mode in 10 mV steps, one DC sweep for each end point
* The sweeps carry each solution to the next point, which an op per point does not.
.control
set wr_singlescale
set wr_vecnames
let current = shunt_current
let low_start = -0.3 + half_scale
let low_stop = 0.4 + half_scale + 1e-6
let high_start = -0.3 - half_scale
let high_stop = 0.4 - half_scale + 1e-6
alter ipa dc = -$&current
dc vret $&low_start $&low_stop 0.01
let vsense_low = v(pa) - v(ret)
let vout_low = v(outp) - v(outn)
alter ipa dc = $&current
dc vret $&high_start $&high_stop 0.01
let vsense_high = v(pa) - v(ret)
let vout_high = v(outp) - v(outn)

setplot const
let npoint = 142
let vcm = vector(npoint)
let vsense = vector(npoint)
let vout = vector(npoint)
let step = 0
while step < 71
  let vcm[2 * step] = -0.3 + 0.01 * step
  let vcm[2 * step + 1] = -0.3 + 0.01 * step
  let vsense[2 * step] = dc1.vsense_low[step]
  let vout[2 * step] = dc1.vout_low[step]
  let vsense[2 * step + 1] = dc2.vsense_high[step]
  let vout[2 * step + 1] = dc2.vout_high[step]
  let step = step + 1
end
let index = vector(npoint)
setscale index
wrdata headroom.txt vcm vsense vout
.endc
.end
