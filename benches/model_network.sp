model_network: resistances and admittances of the gain network for the channel model
* The summing nodes sit at (10 vcm + 1.5)/11 as in the loop, and the outputs and sense
* pins are swept over their range, so that the rppd strings' voltage dependence is kept.

vsm sm 0 0
vsump sump sm 0
vsumn sumn sm 0
vo o 0 1.5
voutp outp o 0
voutn outn o 0
vs s 0 0
vsensep sensep s 0
vsensen sensen s 0
* the high gain's Cf on the summing nodes, the low gain's grounded as its switches leave it
xnet sensep sensen sump sumn sump_lo sumn_lo sump sumn 0 0 outp outn 0 sense_gain_network

.control
set wr_singlescale
set wr_vecnames

* DC AT EACH INPUT COMMON MODE
compose levels values -0.05 0 0.1
foreach k 0 1 2
  let cm = levels[$k]
  let sum_level = (10 * cm + 1.5) / 11
  let sense_low = cm - 0.06
  let sense_high = cm + 0.06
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
let sum_zero = 1.5 / 11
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
