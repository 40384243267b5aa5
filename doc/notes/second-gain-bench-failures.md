# Bench failures met while building the second gain

- core_gain stopped on the new cells. The core's own configuration lists only the core as a cell, and its deck core_gain.sp includes the other cells by file. Once the channel instantiated sense_gain_select, sense_gain_load and sense_level_shift, all 16 runs stopped with 'unknown subckt'. Cause: the deck's includes still named only the network, CMFB and bias. Fix: core_gain.sp includes the three new cells, and the open-loop gain reads 831 at sf, 105 C, 3.0 V as before. Run: `signoff run signoff/sense_amp_core.toml` on a clone of 56b12e3 before and after.
- The level shifter's idle current read 0.2 nA in the high state at -40 C, where the operating point gives 55 fA. Cause: the averaging window ran up to the next input crossing of vddd/2, so it took in the start of the next edge. Fix: each window ends at the last sample before the input moves by 0.1% of vddd (`pointsense/level_shift.py`).
- The gain_select bench's ngspice ended with signal 11 (exit code -11) at slow and fast, at every point, in two trial commands that ran four runs at a time (`signoff sim ... gain_select --corner slow --at vdd=3.0,3.6 --at temp=-40,105 --schematic -j 4`). The same points passed with `-j 1` and `-j 2`, and the same run deck passed in plain ngspice. The cause was not found. The bench then passed at all 20 points in the sign-off run of 56b12e3 and in the CI run of de00eea, which run many benches side by side. A crash of this kind voids its runs, so it would fail the row tap_switch_resistance rather than pass it.
