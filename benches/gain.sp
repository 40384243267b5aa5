gain: end-point gain over +-80 mV at three input common modes
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xbench pa ret outp outn vdd 0 bench_channel

.control
set wr_singlescale
set wr_vecnames
let vsense = vector(6)
let vout = vector(6)
let vcm = vector(6)
let k = 0

* each common mode is held while the shunt voltage steps to its ends
foreach cm -0.05 0 0.1
  foreach vdiff -0.08 0.08
    let iset = $vdiff / 0.05
    let vbase = $cm - $vdiff / 2
    alter ipa dc = $&iset
    alter vret dc = $&vbase
    op
    let vsense[k] = v(pa) - v(ret)
    let vout[k] = v(outp) - v(outn)
    let vcm[k] = $cm
    let k = k + 1
  end
end

setplot const
let index = vector(6)
setscale index
wrdata gain.txt vcm vsense vout
.endc
.end
