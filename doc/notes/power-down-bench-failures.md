# Bench failures met while building the power-down

## Decks that list the leaf cells by hand

The channel now instantiates sense_vddd_detect. Most benches take every leaf from signoff's library list, which gained the cell, but two decks name their leaf cells themselves: the core configuration's open-loop gain bench (`benches/core_gain.sp`) and the model bench's whole-channel runs (the list SCHEMATICS in `pointsense/model_bench.py`). Both stopped with `unknown subckt: ... sense_vddd_detect`, the first in a CI run of an early cut of the power-down (core configuration, 16 of 16 runs), the second in the CI run that followed its fix (model_agreement, model_agreement_ends and model_agreement_low, 30 runs). Neither cut is kept in the history. Both now include the cell. The core's open-loop gain is unchanged (831 V/V at sf, 105 C, 3.0 V), and `signoff sim signoff/sense_channel.toml model --corner typical -j 3` meets the three model rows at typical (4.32e-05, 2.145e-04 and 1.93e-05 percentage points).

## A digital clock for the mode-change bench

To cut the mode-change bench's cost (design note "Bench cost"), the clock was first fed to the logic from an XSPICE d_source file, so that the analog solver would see no clock edges at all. In the bench the run stopped with `time reversal (2.417101e-05->2.417086781e-05) in Icarus Shim VPI`: the clock event had reached Icarus during an analog step that was then rejected, and the step taken in its place sent an input event with an earlier time, which the co-simulation cannot take back. With an analog clock through the input bridge, events reach the logic only at accepted time points. The bench keeps an analog clock, now a sine with one breakpoint a period at each rising crossing.

## Planted faults after the RTL change

The patches ready_without_reset and settle_cycles_cut were written against the gain-select RTL before enable_req and power_on, and no longer applied (`git apply --check`). Each was written again on the new RTL with the same change and the same first lines, and both are caught: ready_without_reset leaves 1 output unknown after reset in the reset test, and settle_cycles_cut reads ready_margin_fast_sf -180.93 ns at fast, 105 C, 3.0 V (`signoff sim signoff/sense_channel.toml mode_change --corner fast --at vdd=3.0 --at temp=105` on a patched copy).
