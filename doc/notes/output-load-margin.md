# Margin without the ADC's load

The loop is compensated by the capacitance on its one high-impedance node, the output. With the core's 6.3 pF cmim and the ADC's 5 pF the extracted channel held 60.3 degrees at its worst point (fast, -40 C, 3.6 V). A sampling ADC connects its 5 pF only while it tracks, and in hold and conversion each output saw little more than the core's own cmim. With the 5 pF removed, the extracted channel's differential margin at -40 C, 3.6 V fell to 48.2 degrees at fast (crossover 16.8 to 26.6 MHz), 49.1 at typical and 49.6 at slow. Every loop, step and track bench held a fixed 5 pF, so no row saw it.

- Cause: the output pole carried the whole compensation, and the ADC's capacitor was 44% of it. Removing it moved the crossover up by 1.6 times, while the mirror poles and the doubled quad drain capacitance stay where they are, so the phase lag of those poles at crossover grew by 12 degrees.
- Fix: the core's own output cmim grew from 6.3 to 12.6 pF per output, so the compensation no longer leans on the ADC. One cmim may not exceed 5625 um2 (rule MIM.g), so each output has two 60 x 70 um plates, drawn over the core and mirrored about its axis. The ADC's load became the bench fixture's parameter `cload` (default 5 pF).

## Sizing

Loop runs on the core schematic at the point of least margin (fast, -40 C, 3.6 V), with two equal plates per output. The 2 x 65 x 65 um plates give nearly the same capacitance as 2 x 60 x 70 um and the same margin, which shows that the plates' aspect ratio does not matter. The kit's cmim is 1.5 fF/um2 at typical, 10% less with bcs passives (fast and sf).

| Plates per output | Capacitance per output | Margin, no load | Margin, 5 pF | Crossover, no load |
|---|---|---|---|---|
| 1 x 65 x 65 um (before) | 6.3 pF | 50.38 deg | | 25.07 MHz |
| 2 x 55 x 70 um | 11.5 pF | 60.58 deg | 66.88 deg | 16.20 MHz |
| 2 x 60 x 70 um (chosen) | 12.6 pF | 62.02 deg | 67.79 deg | 15.14 MHz |
| 2 x 65 x 65 um | 12.7 pF | 62.12 deg | 67.85 deg | 15.07 MHz |
| 2 x 62 x 72 um | 13.4 pF | 63.02 deg | 68.41 deg | 14.43 MHz |

We took 2 x 60 x 70 um, which keeps 62 degrees on the schematic with no load, 2 degrees above the 60 that we asked of the schematic so that extraction has room. The plates fit beside the spine within the core's old width, so the core stays 148.6 x 216.6 um. Over every corner at 3.0 and 3.6 V and -40 and 105 C on the schematic, the least margin with no load is 62.02 degrees and the slowest settling with 10 pF per output is 342 ns.

Runs: `signoff sim signoff/sense_channel.toml loop --schematic --corner fast --at vdd=3.6 --at temp=-40 --at cload=0,5p` with each size in the core schematic, the first line on the core as it was before. Then `signoff sim signoff/sense_channel.toml loop step --schematic --at vdd=3.0,3.6 --at temp=-40,105 --at cload=0,10p` with the chosen size.

## Worst points on the extracted core

The first run over every point of every corner, with the drawn 12.6 pF plates, chose the points that the rows phase_margin_no_load, cm_phase_margin_no_load and settling_heavy_load keep in CI.

| Corner | Least differential margin, no load | Least common-mode margin, no load | Slowest settling, 10 pF |
|---|---|---|---|
| typical | 63.18 deg at -40 C, 3.6 V | 73.35 deg at 105 C, 3.0 V | 281.8 ns at 105 C, 3.0 V |
| slow | 64.33 deg at -40 C, 3.6 V | 76.38 deg at 105 C, 3.0 V | 351.0 ns at 105 C, 3.0 V |
| fast | 61.43 deg at -40 C, 3.6 V | 68.65 deg at 105 C, 3.0 V | 212.3 ns at 105 C, 3.0 V |
| sf | 61.79 deg at -40 C, 3.6 V | 68.46 deg at 105 C, 3.0 V | 216.1 ns at 105 C, 3.0 V |
| fs | 63.95 deg at -40 C, 3.6 V | 76.45 deg at 105 C, 3.0 V | 347.5 ns at 105 C, 3.0 V |

At every corner the differential margin is least at -40 C and 3.6 V, where gm/ID and so the crossover are highest, and the common-mode margin and the settling are worst at 105 C and 3.0 V. Extraction costs 0.6 degrees at the worst point (61.43 against 62.02 on the schematic). The rows therefore run at those points alone, 10 loop runs and 5 step runs in place of 20 of each.

Runs: `signoff sim signoff/sense_channel.toml loop --at cload=0 --at vdd=3.0,3.6 --at temp=-40,105` and `signoff sim signoff/sense_channel.toml step --at cload=10p --at vdd=3.0,3.6 --at temp=-40,105`, every corner, core extracted.
