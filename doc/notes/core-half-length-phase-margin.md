# Phase margin lost when the quad went to half length

The gain row had only 0.07% of margin at sf and fast, 105 C, 3.0 V (9.807 V/V). To leave room for mismatch, we aimed for a nominal gain of at least 9.85 V/V at every point of the gain row.

## Attempt 1: quad, lift and shift at L = 1 um

Lift, shift and quad were redrawn at the same gate area and half the length (lift 640/1, shift 120/1, quad NMOS 400/1, quad PMOS 800/1). The current densities stay equal, so the translinear loop still sets I_Q by W/L alone.

- The differential loop gain rose by 3.3 to 3.7 dB and the worst end-point gain went from 9.807 to 9.866 V/V (sf, 105 C, 3.0 V). With 30 mismatch samples at sf and fast, 105 C, 3.0 V the gain spans 9.851 to 9.889 V/V (sigma 0.0076), so mean minus 3 sigma is 9.843.
- The differential phase margin fell from 59.1 to 47.0 degrees (fs, -40 C, 3.6 V) with the first cut's 300 fF Cf and no output load. The crossover moved from 12 to 18 MHz at 105 C and from 17 to 27 MHz at -40 C, as the loop gain rose.

Cause: the crossover is the loop gain times the output pole, so it rose with T. At the same crossover the margin was still about 8 degrees lower than before, because doubling W doubles the quad drain junctions on the mirror input nodes. The node between the quad NMOS drain and the split PMOS mirror diode sees about 15 kohm, and the pull mirror's flipped follower gives a lightly damped pole pair whose frequency falls with the quad PMOS drain capacitance.

Fix: a 65 um x 65 um cmim from each output to vss (about 6.3 pF, drawn over the core) holds the crossover at 11 to 16 MHz, and Cf went from 14 um to 15 um square (about 340 fF). The compensated-divider rule gives about 240 fF for the new 2.0 pF summing node, but the extra lead is worth 4 to 6 degrees with the output load in place: at fast, 3.0 V the margin is 55.9 degrees (105 C) and 55.9 degrees (-40 C) with Cf at 12.5 um, and 62.2 and 60.8 degrees at 15 um.

Result, schematic, all five corners at 3.0 and 3.6 V and -40 and 105 C: differential margin 60.5 to 66 degrees (worst fast, -40 C, 3.6 V), common-mode margin at least 69.4 degrees, settling at most 299 ns (slow, 105 C, 3.0 V), worst gain 9.866 V/V. The offset row reads 3.40 mV, the supply current at most 0.959 mA.

Runs: `signoff sim signoff/sense_channel.toml gain loop step`, `signoff sim signoff/sense_channel.toml gain --corner sf,fast --samples 30 --at vdd=3.0 --at temp=105`, and `signoff sim signoff/sense_channel.toml headroom startup track offset noise supply psrr`, on the schematic netlists with their estimated wire loads, before the core was drawn. The Cf comparison is the loop bench with only the cmim size in sense_gain_network changed.
