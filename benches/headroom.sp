headroom: end-point gain against input common mode, beyond both ends of the range
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xbench pa ret outp outn vdd 0 bench_channel

* 10 mV steps from -300 to +400 mV, the +-80 mV end points at each
.control
set wr_singlescale
set wr_vecnames
let npoint = 142
let vcm = vector(npoint)
let vsense = vector(npoint)
let vout = vector(npoint)
let k = 0
let step = 0
while step < 71
  let cm = -0.3 + 0.01 * step
  foreach vdiff -0.08 0.08
    let iset = $vdiff / 0.05
    let vbase = cm - $vdiff / 2
    alter ipa dc = $&iset
    alter vret dc = $&vbase
    op
    let vcm[k] = cm
    let vsense[k] = v(pa) - v(ret)
    let vout[k] = v(outp) - v(outn)
    let k = k + 1
  end
  let step = step + 1
end
setplot const
let index = vector(npoint)
setscale index
wrdata headroom.txt vcm vsense vout
.endc
.end
