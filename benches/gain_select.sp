gain_select: on-resistance and off leakage of the tap switches
.include cells/sense_gain_select.spice

* Every node of the cell is held by its own source. The tap nodes sit at 0.1 or 0.4 V, the
* ends of the summing node's range over both gains, the common mode and the signal, and the
* tap not in force one Rf unit of full-scale drop (0.1 V) above or below.
.param probe=2m
.csparam gate_level = {vdd}
.csparam probe_v = {probe}
vdd vdd 0 {vdd}
vsump sump 0 0
vsumn sumn 0 0
vsump_lo sump_lo 0 0
vsumn_lo sumn_lo 0 0
vinp inp 0 0
vinn inn 0 0
vtap_high tap_high_hv 0 0
vtap_low tap_low_hv 0 0
vcomp_low comp_low_hv 0 0
vcomp_high comp_high_hv 0 0
xselect sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo inp inn tap_high_hv tap_low_hv
+ comp_low_hv comp_high_hv 0 sense_gain_select

.control
let ron = vector(8)
let leak = vector(8)
let k = 0
foreach low_gain 0 1
  foreach level 0.1 0.4
    foreach offset -0.1 0.1
      let on_level = $level
      let off_level = $level + $offset
      let on_gate = gate_level
      if $low_gain = 0
        alter vtap_high dc = $&on_gate
        alter vtap_low dc = 0
        alter vcomp_high dc = $&on_gate
        alter vcomp_low dc = 0
        alter vsump dc = $&on_level
        alter vsumn dc = $&on_level
        alter vsump_lo dc = $&off_level
        alter vsumn_lo dc = $&off_level
      else
        alter vtap_high dc = 0
        alter vtap_low dc = $&on_gate
        alter vcomp_high dc = 0
        alter vcomp_low dc = $&on_gate
        alter vsump dc = $&off_level
        alter vsumn dc = $&off_level
        alter vsump_lo dc = $&on_level
        alter vsumn_lo dc = $&on_level
      end

      * inputs at the tap in force: the switch in force carries nothing, the other one leaks
      alter vinp dc = $&on_level
      alter vinn dc = $&on_level
      op
      let leak[k] = abs(i(vinp))
      let leak[k+1] = abs(i(vinn))

      * inputs a probe above it: the switch in force carries probe / ron
      let probe_level = on_level + probe_v
      alter vinp dc = $&probe_level
      alter vinn dc = $&probe_level
      op
      let ron[k] = probe_v / abs(i(vinp))
      let ron[k+1] = probe_v / abs(i(vinn))
      let k = k + 2
    end
  end
end
let ron_max = vecmax(ron)
let leak_max = vecmax(leak) * 1e9
echo "tap_ron_ohm = $&ron_max"
echo "tap_leak_na = $&leak_max"
.endc
.end
