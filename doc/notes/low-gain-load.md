# Low gain's output load and its plates

In the low gain each core input moves one unit up its feedback string, so Rin is 20 kohm and Rf 90 kohm. Near the crossover the feedback factor is set by Cf over Cf plus the summing node's 2 pF, and the low gain's Cf is larger, so the crossover rises and the margin falls. We keep at least 60 degrees on the schematic with no external load in both gains, and the low gain gets its own output load on top of the core's 12.6 pF (`sense_gain_load`). It was first switched in by comp_low and is now connected in both gains (last section).

## Sizing

Loop runs on the schematic at the point of least margin (fast, -40 C, 3.6 V) with no external load, the real tap and Cf switches in place, and the switched load on each output. The compensated-divider rule gives about 490 fF for the low gain's Cf.

| Switched load per output | Low gain's Cf | Margin, no load | Margin, 5 pF |
|---|---|---|---|
| 6.3 pF (one 60 x 70 um plate) | 15 / 17 / 19 / 21 um square | 51.7 / 54.8 / 55.0 / 53.4 deg | 58.2 deg (21 um) |
| 7.9 pF (75 x 70 um) | 15 / 17 / 19 / 21 um | 52.4 / 55.8 / 56.3 / 55.1 deg | |
| 10.5 pF (100 x 70 um) | 17 / 19 / 21 / 23 um | 57.4 / 58.4 / 57.5 / 55.6 deg | |
| 14.7 pF (140 x 70 um) | 17 / 19 / 21 / 23 um | 59.4 / 61.2 / 60.9 / 59.3 deg | |
| 14.7 pF (two 70 x 70 um plates, chosen) | 19 / 20 / 21 um | 61.2 / 61.3 / 60.9 deg | 63.6 / 64.0 / 64.0 deg |

The margin barely follows the load at first, because at equal crossover the low gain has about 7 degrees less than the high gain, so the load had to grow until the crossover fell to about 12.8 MHz. The 100 and 140 um plates exceed rule MIM.g (5625 um2) and stood in for two plates. We took two 70 x 70 um plates per output and a 20 um square Cf (about 610 fF), which sits at the top of the margin and moves it by less than 0.4 degrees for 19 to 21 um. The load switch is 80 um wide, below 36 ohm, which puts the zero of the 14.7 pF above 300 MHz.

Runs: `signoff sim signoff/sense_channel.toml loop --schematic --corner fast --at vdd=3.6 --at temp=-40 --at gain_low=1 --at cload=0,5p` with each size in the network and load schematics.

## Plates held at vss clamped in the high gain

The first load held each switched plate at vss through 2 Mohm in the high gain, so that the plate would already sit at vss when its switch closes. The high gain's 1 V step then settled in 662.6 ns rising against 321.1 ns falling (slow, 105 C, 3.0 V, 5 pF), where the channel had settled in about 322 ns before.

- Cause: with the switch open the plate has only its own small capacitance to vss, so it follows its output's every move through the 14.7 pF. A falling output pulls the plate below vss, the switch's drain junction clamps it, and the whole cmim then hangs on that output. Replacing the 2 Mohm by 1 Gohm gave 663.9 ns, and shrinking the switched plates to 7 um gave 323.4 ns.
- Fix: in the high gain a transmission gate (2 um hv NMOS, 4 um hv PMOS) ties each plate to its own output, so the cmim holds no charge and the plate follows the output inside the rails. The output sees only the plate's own capacitance through the cmim, so a few kohm is enough. The step then settled in 321.9 ns. The gate's junctions cost the low gain 0.3 degrees (60.96 against 61.28 with no load).
- Cost: each change to the low gain must now charge the cmim to the output's 1.5 V, which pulls the output common mode down by up to about 0.7 V for a few hundred nanoseconds. The mode-change bench measures the change's settling and holds ready past it.

Runs: `signoff sim signoff/sense_channel.toml step --schematic --corner slow --at vdd=3.0 --at temp=105 --at gain_low=0,1`, with each variant of the load schematic.

## Both gains over every point

With the chosen load on the schematic, all 80 loop runs converge (both gains, every corner at 3.0 and 3.6 V and -40 and 105 C, with no load and with 5 pF). Every plate behind an off switch has a DC path: the Cf plates of the gain not in force through their ground switches, the load plates through the load switch or the transmission gate.

| Gain | Least differential margin, no load / 5 pF | Least common-mode margin, no load / 5 pF |
|---|---|---|
| high | 61.81 / 67.19 deg (fast, -40 C, 3.6 V) | 68.86 / 66.34 deg (sf, 105 C, 3.0 V) |
| low | 60.96 / 63.80 deg (fast, -40 C, 3.6 V) | 63.91 deg (sf) / 62.47 deg (fast), 105 C, 3.0 V |

Runs: `signoff sim signoff/sense_channel.toml loop --schematic --corner C --at vdd=3.0,3.6 --at temp=-40,105 --at gain_low=0,1 --at cload=0,5p` for each corner.

## Load connected in both gains

Switching the plates to vss at a change to the low gain dropped the output common mode by 0.66 V, and the CMFB took 1.7 us to bring it back within 50 mV (design note "Output common mode at a gain change"). The two 70 x 70 um plates per output are now tied to vss in both gains, and the load switches and transmission gates are gone. The low gain's loop keeps its load, and the high gain carries 27.3 pF of cmim per output in place of 12.6 pF, which costs it settling time and some of its common-mode margin (same note).
