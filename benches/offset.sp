offset: input-referred offset at zero shunt current
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xbench pa ret outp outn vdd 0 bench_channel

* offset is the output at zero input over the small-signal gain around zero
.control
set wr_singlescale
set wr_vecnames
let vsense = vector(3)
let vout = vector(3)
let k = 0
foreach iset -0.2 0 0.2
  alter ipa dc = $iset
  op
  let vsense[k] = v(pa) - v(ret)
  let vout[k] = v(outp) - v(outn)
  let k = k + 1
end
setplot const
let index = vector(3)
setscale index
wrdata offset.txt vsense vout
.endc
.end
