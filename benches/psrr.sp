psrr: supply rejection at 1 MHz, referred to the input
.include benches/fixture.spice
.include cells/sense_channel.spice

vdd vdd 0 dc {vdd} ac 0
vret ret 0 0
ipa ret pa dc 0 ac 0
xbench pa ret outp outn vdd 0 bench_channel

* differential gain and supply gain from two runs at 1 MHz
.control
alter @ipa[acmag] = 1
ac lin 1 1meg 1meg
let gain = abs((v(outp) - v(outn)) / (v(pa) - v(ret)))
alter @ipa[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let supply = abs(v(outp) - v(outn))
let psrr = 20 * log10(ac1.gain / supply)
echo "psrr_db = $&psrr"
.endc
.end
