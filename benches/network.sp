network: Rf/Rin ratio of both sides from DC currents
* the summing nodes sit at (10 vcm + 1.5)/11, the outputs at both ends of their swing

vsensep sensep 0 0
vsensen sensen 0 0
vsump sump 0 0
vsumn sumn 0 0
voutp outp 0 1.5
voutn outn 0 1.5
* the high gain's Cf on the summing nodes, the low gain's grounded as its switches leave it
xnet sensep sensen sump sumn sump_lo sumn_lo sump sumn 0 0 outp outn 0 sense_gain_network

.control
let ratio = vector(8)
let k = 0
foreach cm -0.05 0.1
  foreach vout 1.1 1.9
    let vsum = (10 * $cm + 1.5) / 11
    alter vsensep dc = $cm
    alter vsensen dc = $cm
    alter vsump dc = $&vsum
    alter vsumn dc = $&vsum
    alter voutp dc = $vout
    alter voutn dc = $vout
    op
    * Rf from sump returns to outn, Rf from sumn to outp
    let rin_p = (vsum - $cm) / i(vsensep)
    let rin_n = (vsum - $cm) / i(vsensen)
    let rf_p = (vsum - $vout) / i(voutn)
    let rf_n = (vsum - $vout) / i(voutp)
    let ratio[k] = rf_p / rin_p
    let ratio[k + 1] = rf_n / rin_n
    let k = k + 2
  end
end
let error = abs(ratio / 10 - 1) * 100
let worst = vecmax(error)
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "ratio_error_pct = $&worst"
.endc
.end
