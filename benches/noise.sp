noise: input-referred noise density at the sense pins, and the closed-loop bandwidth
.include benches/fixture.spice
.include cells/sense_channel.spice

* vsense is the input that the noise is referred to
vdd vdd 0 {vdd}
vret ret 0 0
ipa ret pa 0
xshunt pa ret sensepx sensen bench_shunt
vsense sensepx sensep dc 0 ac 1
xrefs vcmref iref vdd 0 bench_refs
xcontrols tap_high tap_low comp_low power_on vddd 0 bench_controls
xdut sensep sensen outp outn vcmref iref tap_high tap_low comp_low power_on vddd vdd 0
+ sense_channel
xload outp outn 0 bench_load

* the model bench reads the noise alone and sets transfer=0
.param transfer=1
.csparam transfer_run = {transfer}

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsense dec 20 500 2meg
setplot noise1
wrdata noise.txt inoise_spectrum

* closed-loop transfer from the sense pins for the -3 dB bandwidth, whose crossing is
* interpolated between points: 100 a decade put it within 0.01% of a 2000-a-decade run
if transfer_run > 0
  ac dec 100 1k 100meg
  let vod = v(outp) - v(outn)
  wrdata transfer.txt vod
end
.endc
.end
