# Mode-change timing

The mode_change bench runs sense_gain_ctrl inside the channel's own transient. Icarus runs the RTL through d_cosim, compiled in each run from `rtl/sense_gain_ctrl.sv` with a one-line timescale file ahead of it. Bridges at the corner's vddd with 0.5 ns edges drive the three controls and power_on through the logic's 1 kohm output impedance into the channel's level shifters, switches and channel, all as transistors. The clock runs at 20 MHz from t = 0. The shunt holds 70 mV, inside both full scales.

The bench runs three kinds of record:

| Record | Events | Start-up count | Rows |
|---|---|---|---|
| gain changes | vdd ramps over 1 us, reset is released at its end, enable_req rises, the channel wakes, then the low gain and the high gain are requested 2 us apart | STARTUP_CYCLES = 80 compiled for the run (`startup_cycles = 80`), enable_req 0.1 us after the reset release | mode_change, ready_margin, their fast_sf rows, mode_change_common_mode |
| gain changes, late iref | as above with enable_req 2 us after the reset release and iref 10 us after power_on | the RTL's own | wake_ready, ready_margin_late_iref, startup_cover and their slow rows |
| supply (`supply_case = 1`) | reset is released with vdd at 0 V, enable_req rises 2 us later, vdd ramps 25 us after enable_req, the channel wakes, changes to the low gain, vdd dips to 2.0 V for 5 us with 1 us edges, and the channel wakes again | the RTL's own | ready_margin_supply, mode_change_supply, mode_change_common_mode_supply |

supply_good comes from a bench source at the logic's level with a 0.5 ns edge and 1 kohm, which rises where vdd passes 3.0 V and falls where it falls below 3.0 V. With the short count the gain-change record is 10.25 us long in place of 28 us.

## Figures

Each wake and each gain change opens a plateau, timed from power_on rising or from the last switch change of the gain change, which is where the logic's count starts. For each plateau the post script prints:

- the settling time, the later of the differential output's last exit from the step bench's 0.1% band (1 mV about the mean of the plateau's last 0.5 us) and the output common mode's last exit from 50 mV about vcmref, with both parts printed as well;
- the error at every rising clock edge while ready is high, against the nominal gain in force times the shunt voltage, as a share of the 0.8 V full scale, and the largest offset of the output common mode from vcmref at the same edges;
- ready minus settling.

error_pct, common_mode_mv and ready_margin_ns are the worst of these over the plateaus. With a start-up count compiled for the run, the wake is printed and left out of the worst, and wake_ready_us and startup_cover are not printed, since the count is the bench's own.

The script also counts the clock edges between events against the counts that the run compiled, which it reads from Icarus's image and checks against the copy of the RTL and the count that the deck passed: the later of enable_req and supply_good to power_on (the synchroniser and one edge), power_on to ready (STARTUP_CYCLES), each last switch change to ready (SETTLE_CYCLES), and in the supply record supply_good falling to ready falling (three edges) and to power_on falling (four), and each power_on rise to its ready. It stops on any difference.

## First run over every point

Every corner at 3.0 and 3.6 V and -40 and 105 C, core extracted, with SETTLE_CYCLES = 15 and the short count. The logic counted 3, 80, 15 and 15 clocks at every point, as fed. The common mode stayed within 50 mV of vcmref through every gain change, so every change's settling is that of the differential output.

| Corner | Point | Settling: wake / to 4.5 / to 10 V/V | Common mode of the wake | Worst error | Worst common mode | Least ready margin |
|---|---|---|---|---|---|---|
| typical | 105 C, 3.0 V | 1120.0 / 338.2 / 256.3 ns | 2563 ns | 1.05% | 18 mV | 411.8 ns |
| typical | 105 C, 3.6 V | 1094.0 / 335.5 / 251.1 ns | 2494 ns | 1.02% | 13.5 mV | 414.5 ns |
| slow | 105 C, 3.0 V | 1225.0 / 420.0 / 326.7 ns | 2915 ns | 0.985% | 13.9 mV | 330.0 ns |
| slow | 105 C, 3.6 V | 1199.0 / 416.4 / 319.9 ns | 2848 ns | 0.947% | 9.6 mV | 333.6 ns |
| fast | 105 C, 3.0 V | 1026.0 / 262.7 / 187.3 ns | 2247 ns | 1.15% | 23.6 mV | 487.3 ns |
| fast | 105 C, 3.6 V | 999.4 / 260.6 / 183.8 ns | 2174 ns | 1.11% | 18.8 mV | 489.4 ns |
| sf | 105 C, 3.0 V | 1072.0 / 265.3 / 192.1 ns | 2306 ns | 1.17% | 26.8 mV | 484.7 ns |
| sf | 105 C, 3.6 V | 1040.0 / 263.0 / 188.1 ns | 2221 ns | 1.13% | 21.7 mV | 487.0 ns |
| fs | 105 C, 3.0 V | 1189.0 / 416.7 / 321.4 ns | 2875 ns | 0.968% | 11.8 mV | 333.3 ns |
| fs | 105 C, 3.6 V | 1167.0 / 413.4 / 315.0 ns | 2815 ns | 0.932% | 7.83 mV | 336.6 ns |

At -40 C every corner changes gain faster (to 4.5 V/V in 249 to 399 ns) and keeps 11 to 22 ns more margin, and its worst common mode is at most 7 mV. The wake takes longest at -40 C (up to 3.20 us for the common mode at slow, 3.0 V), which the short count's 4 us covers. The change to the low gain is the slowest event at every point, and every corner's slowest change is at 105 C and 3.0 V, which is also where the error and the common mode are worst. All gain-change rows therefore run at 105 C and 3.0 V. The error there is the high gain's static gain error (1.17% at sf), which the gain rows hold at every point.

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner typical,slow,fast,sf,fs --at vdd=3.0,3.6 --at temp=-40,105 --at iref_delay=0 --at supply_case=0 --at startup_cycles=80 -j 2`.

## Supply record

Every corner at -40 C and 3.0 V, where the wake is slowest, with the RTL's own counts (390 and 15). The logic counted 3 clocks from supply_good to power_on, 390 to ready, 15 for the change, 3 from supply_good falling to ready falling, 4 to power_on falling, and 3 and 390 again after the dip, at every corner. ready stayed low while vdd was absent.

| Corner | Settling: wake after vdd / to 4.5 V/V / wake after the dip | Common mode of the wakes | Worst error | Worst common mode | Least ready margin | Count over the slower wake |
|---|---|---|---|---|---|---|
| typical | 955.3 / 321.5 / 801.5 ns | 2700 / 2867 ns | 0.781% | 8.59 mV | 428.5 ns | 6.80 |
| slow | 1067 / 398.7 / 888.3 ns | 3187 / 3348 ns | 0.739% | 7.56 mV | 351.3 ns | 5.83 |
| fast | 852.6 / 251.4 / 720.3 ns | 2275 / 2431 ns | 0.840% | 10.2 mV | 498.6 ns | 8.02 |
| sf | 876.7 / 253.5 / 738.6 ns | 2312 / 2470 ns | 0.859% | 11.2 mV | 496.5 ns | 7.89 |
| fs | 1045 / 395.5 / 870.8 ns | 3155 / 3310 ns | 0.721% | 6.79 mV | 354.5 ns | 5.89 |

Each wake settles within 3.35 us of power_on, and ready follows 19.5 us after power_on, so the wakes keep 16 us of margin and the least margin is the change to the low gain, as in the gain-change record. The common mode is worst at the last edge sampled with ready high, three edges after supply_good falls, where vdd has dropped to 2.88 V. slow has the least margin and the slowest wakes, so the supply rows run there. Each run of this 80 us record costs about 430 s of CPU, so CI runs it at that one point.

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.0 --at temp=-40 --at iref_delay=0 --at supply_case=1 -j 1` and `signoff sim signoff/sense_channel.toml mode_change --corner typical,fast,sf,fs --at vdd=3.0 --at temp=-40 --at iref_delay=0 --at supply_case=1 -j 1`.

## Counts

- SETTLE_CYCLES is 13 (650 ns), 1.55 times the slowest change of the first run, 420.0 ns to the low gain at slow, 105 C, 3.0 V. It was 15, set from the 464 ns change of the load that comp_low switched (design note "Output common mode at a gain change"). ready now rises 100 ns sooner after each change.
- STARTUP_CYCLES stays 390 (design note "Start-up count after power-down").
- Changing SETTLE_CYCLES moves the logic's flow figures, which CI reruns.

## Rows

The rows' runs with SETTLE_CYCLES = 13, core extracted. The logic counted every clock as fed (3, 80, 13 and 13 in the gain-change runs, 3, 390, 13 and 13 in the late-iref runs, and 3, 390, 13, 3, 4, 3 and 390 in the supply record).

| Row | Points | Worst |
|---|---|---|
| mode_change, mode_change_fast_sf | every corner, 105 C, 3.0 V, count 80 | 1.167% (sf) |
| ready_margin, ready_margin_fast_sf | the same | 230.0 ns (slow) |
| mode_change_common_mode | the same | 26.84 mV (sf) |
| ready_margin_supply, mode_change_supply, mode_change_common_mode_supply | slow, -40 C, 3.0 V, supply record | 251.3 ns, 0.739%, 7.56 mV |
| wake_ready, wake_ready_slow | every corner at -40 C, 3.0 V, and slow at 3.6 V, iref 10 us late | 19.621 us |
| ready_margin_late_iref, ready_margin_late_iref_slow | the same | 251.3 ns (slow, 3.0 V) |
| startup_cover, startup_cover_slow | the same | 1.424 (slow, 3.0 V), below 1.5 at typical, slow and fs |

The count no longer covered the late-iref wake 1.5 times once the common mode was counted (design note "Start-up count after power-down"). Every other row held.

Run: `signoff sim signoff/sense_channel.toml mode_change -j 2`.

With the CMFB's sense divider removed (design note "Common-mode overshoot after a late iref") the same rows read as below. The supply record's power-off count is now 3, because a loss of supply_good takes power_on low with ready (design note "power_on after a loss of supply_good").

| Row | Points | Worst |
|---|---|---|
| mode_change, mode_change_fast_sf | every corner, 105 C, 3.0 V, count 80 | 1.167% (sf) |
| ready_margin, ready_margin_fast_sf | the same | 230.2 ns (slow) |
| mode_change_common_mode | the same | 26.69 mV (sf) |
| ready_margin_supply, mode_change_supply, mode_change_common_mode_supply | slow, -40 C, 3.0 V, supply record | 251.4 ns, 0.739%, 7.08 mV |
| wake_ready, wake_ready_slow | every corner at -40 C, 3.0 V, and slow at 3.6 V, iref 10 us late | 19.621 us |
| ready_margin_late_iref, ready_margin_late_iref_slow | the same | 251.4 ns (slow, 3.0 V) |
| startup_cover, startup_cover_slow | the same | 1.529 (slow, 3.0 V) |

Run: `signoff sim signoff/sense_channel.toml mode_change startup track wake -j 8`, with the supply record's figures from its post script run again on that run's folder after the power-off count was corrected.

## Failures met

- No operating point with the shunt live at t = 0. With 70 mV on the sense pins and vdd at 0 V the initial operating point failed at slow, -40 C, 3.0 and 3.6 V ('timestep too small'). The shunt current now ramps over the first microsecond, and in the supply record the transient carries it with vdd still at 0 V.
- d_cosim waits for ever on a missing image. When iverilog fails, d_cosim only warns of mismatched input counts and ngspice then idles. The deck checks the compile's status and quits with status 1, so the run fails within seconds.
- The supply record's post script first took the end of the low gain's plateau where vdd had fallen 10 mV. At 3.0 V supply_good falls as soon as vdd leaves its level, 6 ns before that, and the script refused the record. The plateau now ends at whichever comes first.

## Planted fault

The planted cut of SETTLE_CYCLES from 13 to 2 (`tests/faults/settle_cycles_cut.patch`) raises ready 100 ns after each change. ready_margin_fast_sf then reads -165.3 ns at sf and -162.7 ns at fast (105 C, 3.0 V) and fails. The error at the clock edges while ready is high rises to 1.713% and the common mode to 38.3 mV, both still inside their limits, so the margin is the row that sees the cut.

Run: `signoff sim signoff/sense_channel.toml mode_change --corner fast,sf --at vdd=3.0 --at temp=105 --at startup_cycles=80 --at iref_delay=0 --at supply_case=0 -j 2` on a copy of the tree with the patch applied.

