swing: end-point gain over +-A from 80 to 300 mV at three input common modes
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
xbench pa ret outp outn vdd 0 bench_channel

* One DC sweep of a counter visits every point, so that only the first needs a cold operating
* point. Each common mode has a block of 212 counts that starts and ends at 0 V on the shunt:
* the shunt voltage goes down to -80 mV in 20 mV steps and on to -300 mV in 2.5 mV steps,
* back to 0 V in 25 mV steps, and the same way up to +300 mV and back. Every end point is so
* reached from the linear range with A rising, and A_j = 80 mV + j * 2.5 mV (j = 0 to 88)
* sits at count 212 k + 4 + j for -A_j and 212 k + 108 + j for +A_j, k counting the common
* modes. The common mode moves with 0 V on the shunt, in counts 208 to 212 and 420 to 424.
* The return sits at the common mode less half the shunt voltage.
* At typical the crossing of 9.8 V/V read from 5 mV steps was 2 mV of output swing short of
* that from 0.2 mV steps, and 2.5 mV steps quarter that.
vcount count 0 0
bshunt shuntset 0 v = pwl(v(count),
+ 0, 0, 4, -0.08, 92, -0.3, 104, 0, 108, 0.08, 196, 0.3, 208, 0,
+ 212, 0, 216, -0.08, 304, -0.3, 316, 0, 320, 0.08, 408, 0.3, 420, 0,
+ 424, 0, 428, -0.08, 516, -0.3, 528, 0, 532, 0.08, 620, 0.3)
bcm cmset 0 v = pwl(v(count), 0, -0.05, 208, -0.05, 212, 0, 420, 0, 424, 0.1, 620, 0.1)
bret ret 0 v = v(cmset) - 0.5 * v(shuntset)
bipa ret pa i = v(shuntset) / 0.05

.control
set wr_singlescale
set wr_vecnames
save pa ret outp outn
dc vcount 0 620 1
let vsense_all = v(pa) - v(ret)
let vout_all = v(outp) - v(outn)

* pairs (-A_j, +A_j) in consecutive rows, A rising within each common mode
setplot const
compose levels values -0.05 0 0.1
let namp = 89
let npoint = 6 * namp
let vcm = vector(npoint)
let vsense = vector(npoint)
let vout = vector(npoint)
let k = 0
while k < 3
  let j = 0
  while j < namp
    let row = 2 * (k * namp + j)
    let low = 212 * k + 4 + j
    let high = 212 * k + 108 + j
    let vcm[row] = levels[k]
    let vcm[row + 1] = levels[k]
    let vsense[row] = dc1.vsense_all[low]
    let vout[row] = dc1.vout_all[low]
    let vsense[row + 1] = dc1.vsense_all[high]
    let vout[row + 1] = dc1.vout_all[high]
    let j = j + 1
  end
  let k = k + 1
end
let index = vector(npoint)
setscale index
wrdata swing.txt vcm vsense vout
.endc
.end
