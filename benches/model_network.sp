model_network: resistances and admittances of the gain network for the channel model
.include benches/fixture.spice

* sump and sumn are the core's inputs at the tap of the gain in force. They sit at
* (10 vcm + 1.5)/11 in the high gain and (4.5 vcm + 1.5)/5.5 in the low gain as in the loop,
* and the outputs and sense pins are swept over their range, so that the rppd strings'
* voltage dependence is kept.

vsm sm 0 0
vsump sump sm 0
vsumn sumn sm 0
vo o 0 1.5
voutp outp o 0
voutn outn o 0
vs s 0 0
vsensep sensep s 0
vsensen sensen s 0
* the Cf of the gain in force on its tap, the other one grounded as its switches leave it
.if (gain_low == 1)
xnet sensep sensen sump_high sumn_high sump sumn 0 0 sump sumn outp outn 0 sense_gain_network
.else
xnet sensep sensen sump sumn sump_lo sumn_lo sump sumn 0 0 outp outn 0 sense_gain_network
.endif

* the sense pins run 20 mV past the full-scale end points
.csparam nominal = {nominal_gain}
.csparam sense_span = {full_scale / 2 + 0.02}

.control
set wr_singlescale
set wr_vecnames

* DC AT EACH INPUT COMMON MODE
compose levels values -0.05 0 0.1
foreach k 0 1 2
  let cm = levels[$k]
  let sum_level = (nominal * cm + 1.5) / (nominal + 1)
  let sense_low = cm - sense_span
  let sense_high = cm + sense_span
  alter vsm dc = $&sum_level
  alter vs dc = $&cm
  alter vo dc = 1.5
  dc vo 0.3 2.7 0.02
  let vsense = v(s)
  let vsum = v(sm)
  let vout = v(o)
  let i_outp = -i(voutp)
  let i_outn = -i(voutn)
  set file = network_rf_{$k}.txt
  wrdata $file vsense vsum vout i_outp i_outn
  dc vs $&sense_low $&sense_high 0.005
  let vsense = v(s)
  let vsum = v(sm)
  let vout = v(o)
  let i_sensep = -i(vsensep)
  let i_sensen = -i(vsensen)
  set file = network_rin_{$k}.txt
  wrdata $file vsense vsum vout i_sensep i_sensen
end

* ADMITTANCES INTO THE SUMMING NODES AT 0 V COMMON MODE
let sum_zero = 1.5 / (nominal + 1)
alter vs dc = 0
alter vsm dc = $&sum_zero
alter vo dc = 1.5
alter @vo[acmag] = 1
ac dec 20 500 2meg
let y_fp = i(vsump)
let y_fn = i(vsumn)
wrdata network_yf.txt y_fp y_fn
alter @vo[acmag] = 0
alter @vs[acmag] = 1
ac dec 20 500 2meg
let y_inp = i(vsump)
let y_inn = i(vsumn)
wrdata network_yin.txt y_inp y_inn
.endc
.end
