# Output common mode at a gain change

In the low gain each output carries 14.7 pF of cmim on top of the core's 12.6 pF (design note "Low gain's output load and its plates"). These plates are now tied to vss in both gains, and comp_low switches only the feedback capacitors, so a gain change moves no charge onto the outputs. `sense_gain_load` has no switches or transmission gates left.

## Failure

- Symptom: at slow, 105 C, 3.6 V with 70 mV at the shunt, the change to the low gain pulled the output common mode from 1.486 V to 0.827 V within 24 ns. When ready rose 750 ns after the change it stood at 1.387 V, 114 mV below vcmref. It then overshot to 1.637 V (136 mV above) 1.22 us after the change and stayed outside 50 mV of vcmref until 1.71 us. The differential output had settled into its 0.1% band in 465.1 ns, so the bench, which timed only that, read a ready margin of 285 ns (750 less 465.1 ns) and every row passed.
- Cause: in the high gain a transmission gate tied each switched plate to its own output, so the plate sat near 1.5 V, and comp_low then pulled both plates to vss through the load switch. Each output's 14.7 pF lost 1.49 V at once, and the CMFB restored the common mode at about 0.8 V/us.
- Why no row saw it: mode_change timed the differential output alone, and the track bench, which holds the output common mode, never changes gain.
- Fix: the load stays connected to vss in both gains. The mode_change bench now writes the output common mode and vcmref, every settling time counts the later of the differential output's 0.1% band and the common mode's entry into 50 mV of vcmref (the limit of the output_common_mode row), and the row mode_change_common_mode holds the largest common-mode offset at a clock edge while ready is high to 50 mV.

Both runs below use the bench as it is now, with SETTLE_CYCLES = 15 and the short start-up count of the gain-change rows (design note "Mode-change timing").

| Load | Common mode after the change to 4.5 V/V: lowest, at ready | Outside 50 mV until | Differential settling, to 4.5 / to 10 V/V | Ready margin, to 4.5 / to 10 V/V | Largest common-mode offset with ready high |
|---|---|---|---|---|---|
| switched by comp_low, plates on their outputs in the high gain | 0.827 V, 1.387 V | 1.71 us | 465.1 / 256.9 ns | -960.0 / 493.1 ns | 135.5 mV |
| connected in both gains | 1.481 V, 1.491 V | never out | 416.4 / 319.9 ns | 333.6 / 430.1 ns | 9.6 mV |

The change to the low gain became faster, because the output no longer has to recover its common mode. The change back to the high gain became slower, because the high gain now drives the 14.7 pF as well.

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.6 --at temp=105 --at iref_delay=0 --at supply_case=0 --at startup_cycles=80 -j 1` on a copy of the tree with the load cell, the channel cell and `benches/loop_wells.sp` of the commit before the change, and `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.6 --at temp=105 --at iref_delay=0 --at startup_cycles=80 -j 1` on this tree.

## Cost in the high gain

With the load connected, the high gain drives 27.3 pF of cmim per output in place of 12.6 pF. Every loop and step row still holds, in both gains, with and without the ADC's load. The worst points against those of the README's sign-off run, core extracted:

| Row | Before | Now |
|---|---|---|
| phase_margin (fast, -40 C, 3.6 V) | 67.4 deg | 75.87 deg |
| phase_margin_no_load (fast, -40 C, 3.6 V) | 61.2 deg | 73.49 deg |
| cm_phase_margin (sf, 105 C, 3.0 V) | 65.9 deg | 61.59 deg |
| cm_phase_margin_no_load (sf, 105 C, 3.0 V) | 68.3 deg | 62.87 deg |
| settling (slow, 105 C, 3.0 V) | 330 ns | 405.3 ns |
| settling_heavy_load, 10 pF (slow, 105 C, 3.0 V) | 350 ns | 433.9 ns |
| phase_margin_low / phase_margin_no_load_low (fast, -40 C, 3.6 V) | 62.7 / 59.4 deg | 62.37 / 59.0 deg |
| cm_phase_margin_low / cm_phase_margin_no_load_low (sf, 105 C, 3.0 V) | 62.2 / 63.6 deg | 62.12 / 63.5 deg |
| settling_low / settling_heavy_load_low (slow, 105 C, 3.0 V) | 491 / 498 ns | 491.1 / 497.8 ns |

The differential margin of the high gain rises by 8.5 and 12.3 degrees, while its common-mode margin falls by 4.3 and 5.4 degrees, because the CMFB loop now sees the larger load too. The high gain settles about 23% slower, and its wake takes longer to bring the common mode in (design note "Start-up count after power-down"). The low gain's figures move by less than 0.5 degrees and 0.2 ns. The MIM area stays.

The start-up and wake rows hold with more time, because the outputs now charge 27.3 pF each from the supply ramp or from power_on: the start-up bench's worst start-up is 2.951 us (slow, -40 C, 1 us ramp), 2.893 us with a late iref and 2.092 us with a late vcmref, against 2.064, 1.985 and 1.39 us in the run that the design note "Bench cost" names, and the wake reads 3.539 us in the high gain and 3.544 us in the low gain (slow, -40 C, 3.0 V), against 2.95 us (slow, -40 C, 3.6 V) and 3.53 us in the README's run. The track bench's rows read as before (1.335% and 26.68 mV at sf, 105 C, 3.0 V).

Runs: `signoff sim signoff/sense_channel.toml loop -j 2`, `signoff sim signoff/sense_channel.toml step -j 2`, and the same for startup, wake and track, every row at its own points.
