# Signal-well capacitance missing from the extracted core

The kit's Magic extraction gives no capacitance from an n-well to the substrate. The four signal wells of the core (cs_a and cs_b under the quad PMOS halves, lift_p and lift_n under the lifts) sit at signal potentials, so their junctions load nodes of the loop that the extracted netlist shows unloaded.

- Cause: a gap in the kit's extraction rules, not in the layout. The wells are drawn as planned, with their own ties and p+ rings.
- Fix: none is possible in the extraction, so the gap stays open in `signoff/pending` as a 'tool:' row. We measured its cost once instead. `benches/sense_amp_core_wells.spice` is a copy of the core's schematic with each well added as the kit's n-well-to-substrate junction (`ddnwpsub`) of the drawn area and perimeter, summed over both halves: 1470.4 um2 and 287.7 um for each cs well, 1198.0 um2 and 243.5 um for each lift well (areas printed by `make layout`). That is about 0.15 to 0.2 pF a well at its bias. `benches/loop_wells.sp` is the loop bench on that copy.

| Corner, 3.0 and 3.6 V, -40 and 105 C | Core schematic | With the wells |
|---|---|---|
| typical | 62.21 to 65.03 deg | 61.74 to 64.54 deg |
| slow | 62.72 to 66.18 deg | 62.23 to 65.68 deg |
| fast | 61.06 to 62.92 deg | 60.60 to 62.45 deg |

The wells cost about 0.5 degrees at every point, so the extracted core's worst margin of 60.26 degrees (fast, -40 C, 3.6 V) becomes about 59.8 degrees with them, still above the specification's 55.

Runs: `signoff sim crossings/channel_crossings.toml loop_wells --corner typical,slow,fast --at vdd=3.0,3.6 --at temp=-40,105` and `signoff sim crossings/channel_crossings.toml loop --schematic` at the same points. The copy of the schematic must follow the core's schematic whenever the core is resized.

## With the larger output cmim

The table above is from the core with one 6.3 pF cmim per output. With 12.6 pF per output (design note "Margin without the ADC's load") we ran the worst point again, with and without the ADC's load.

| fast, -40 C, 3.6 V | Core schematic | With the wells |
|---|---|---|
| no load | 62.02 deg | 61.58 deg |
| 5 pF per output | 67.79 deg | 67.46 deg |

The wells cost 0.44 degrees with no load, so the extracted core's worst margin with no load (61.43 degrees) becomes about 61.0 degrees with them.

Run: `signoff sim crossings/channel_crossings.toml loop_wells loop --schematic --corner fast --at vdd=3.6 --at temp=-40 --at cload=0,5p`.

## With the low gain's load in both gains

The low gain's 14.7 pF per output now stays connected in both gains, so the crossover fell and the wells' share of the margin with it.

| fast, -40 C, 3.6 V | Core schematic | With the wells |
|---|---|---|
| no load | 72.46 deg | 72.25 deg |
| 5 pF per output | 74.59 deg | 74.41 deg |

Run: `signoff sim crossings/channel_crossings.toml loop_wells loop --schematic --corner fast --at vdd=3.6 --at temp=-40 --at cload=0,5p`.
