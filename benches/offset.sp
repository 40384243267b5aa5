offset: input-referred offset at zero shunt current
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xbench pa ret outp outn vdd 0 bench_channel

* offset is the output at zero input over the small-signal gain around zero
* One DC sweep carries each point's solution to the next.
.control
set wr_singlescale
set wr_vecnames
dc ipa -0.2 0.2 0.2
let vsense = v(pa) - v(ret)
let vout = v(outp) - v(outn)
wrdata offset.txt vsense vout
.endc
.end
