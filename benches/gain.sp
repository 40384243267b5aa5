gain: end-point gain over the full scale at three input common modes
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
xbench pa ret outp outn vdd 0 bench_channel

* One DC sweep of a counter visits every end point, so that only the first needs a cold
* operating point. The return sits at the common mode less half the shunt voltage: counts
* 0 to 3 are the negative full-scale points at -50, 0, +50 and +100 mV, counts 11 to 14 the
* positive ones back down, and the +50 mV points are not used.
* The shunt current turns round at +100 mV in eight steps, because a single step across
* full scale leaves the next point about 1 uV short of its settled output.
.param half_scale={full_scale / 2}
vcount count 0 0
bret ret 0 v = pwl(v(count), 0, {-0.05 + half_scale}, 3, {0.1 + half_scale}, 11, {0.1 - half_scale},
+ 14, {-0.05 - half_scale})
bipa ret pa i = pwl(v(count), 0, {-shunt_full_scale}, 3, {-shunt_full_scale}, 11, {shunt_full_scale},
+ 14, {shunt_full_scale})
.csparam gain_nominal = {nominal_gain}

.control
set wr_singlescale
set wr_vecnames
dc vcount 0 14 1
let vsense_all = v(pa) - v(ret)
let vout_all = v(outp) - v(outn)

setplot const
compose levels values -0.05 0 0.1
compose low values 0 1 3
compose high values 14 13 11
let vsense = vector(6)
let vout = vector(6)
let vcm = vector(6)
let nominal = vector(6) * 0 + gain_nominal
let k = 0
while k < 3
  let point = low[k]
  let vcm[2 * k] = levels[k]
  let vsense[2 * k] = dc1.vsense_all[point]
  let vout[2 * k] = dc1.vout_all[point]
  let point = high[k]
  let vcm[2 * k + 1] = levels[k]
  let vsense[2 * k + 1] = dc1.vsense_all[point]
  let vout[2 * k + 1] = dc1.vout_all[point]
  let k = k + 1
end
let index = vector(6)
setscale index
wrdata gain.txt vcm vsense vout nominal
.endc
.end
