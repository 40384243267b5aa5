# Start-up count after power-down

Reset now leaves the channel powered down, so STARTUP_CYCLES counts from power_on rising and no longer from the reset release. The architecture puts the count in a window (Power-down; design review FR2 and FR3). From below, ready must not rise before the output has settled when iref arrives 10 us after power_on, with 50% margin on that wake. From above, ready must rise within the specification's 20 us start-up limit of enable_req, synchroniser included.

## Upper bound

enable_req passes two flip-flops, power_on rises on the clock after the second, and ready rises STARTUP_CYCLES clocks after power_on. From power-down, the first edge that samples a rising enable_req is up to one clock after the request, so ready follows enable_req by at most STARTUP_CYCLES + 3 clocks. A request that falls for a single sample and returns while a shut-down is running costs one clock more (ready falls, power_on falls a clock later, and the shut-down, once begun, runs to its end), so the longest case is STARTUP_CYCLES + 4 clocks. At 20 MHz:

| STARTUP_CYCLES | Longest enable_req to ready | From power-down |
|---|---|---|
| 390 | (390 + 4) x 50 ns = 19.70 us | 19.65 us |
| 396 | 20.00 us | 19.95 us |

The mode_change bench's request comes 20 ns before a clock edge and reads 19.621 us, which is 390 + 3 clocks less 30 ns.

## Lower bound

The plan estimated the late-iref wake at about 12.7 us from power_on (at least 382 clocks with 50% margin). The mode_change bench now runs from power-down with an iref_delay parameter, which holds the iref source at zero until that long after power_on and then ramps it over 1 us, as the start-up bench does. Runs with STARTUP_CYCLES = 390:

| Run | Wake from power_on into the 0.1% band | ready from enable_req | Ready margin of the wake | Count over wake |
|---|---|---|---|---|
| slow, -40 C, 3.0 V, iref 10 us late | 11.43 us | 19.621 us | 8.07 us | 1.71 |
| slow, -40 C, 3.6 V, iref 10 us late | 11.44 us | 19.621 us | 8.06 us | 1.70 |
| typical, 105 C, 3.6 V, iref present | 0.804 us | 19.621 us | 18.70 us | |

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.0 --at temp=-40 --at iref_delay=10u -j 1` (and the same at vdd=3.6), and `signoff sim signoff/sense_channel.toml mode_change --corner typical --at vdd=3.6 --at temp=105 -j 1`, on the circuits and RTL of the commit that added the power-down. The slow runs printed startup_cover only from the second one on, so the first ratio is 19.5 us over 11.43 us by hand. The logic counted 3 clocks from enable_req to power_on, 390 from power_on to ready and 15 for each gain change in every run, as fed.

With the measured 11.44 us, 1.5 times the wake needs 344 clocks, and with the plan's 12.7 us it needs 382. STARTUP_CYCLES = 390 clears both and keeps ready within 19.70 us of enable_req, so the window stays open and the 20 us holds with iref arriving up to 10 us after power_on.

## Rows

- wake_ready and wake_ready_slow hold enable_req to ready at 20 us, with iref 10 us late, at each corner's slowest wake in the high gain from the first wake run (-40 C, 3.0 V, and at slow 3.0 and 3.6 V).
- ready_margin_late_iref and ready_margin_late_iref_slow hold ready after the settled output at the same points, and startup_cover and startup_cover_slow hold the count from power_on to ready at 1.5 times the wake.
- mode_change and ready_margin keep their points at 105 C, where the gain changes are slowest, and their first ready is now a wake with iref present.

## Common mode of the late-iref wake

The wake's settling now counts the later of the differential output's 0.1% band and the output common mode's 50 mV about vcmref (design note "Output common mode at a gain change"). Once iref arrives, the common mode rises from near 0 V through vcmref, overshoots it by 260 to 400 mV and is back within 50 mV 1.8 to 2.7 us after the end of the iref ramp, 1.4 to 2.1 us after the differential output. The late-iref runs of the mode_change rows, with the load connected in both gains and SETTLE_CYCLES = 13:

| Corner (-40 C, iref 10 us late) | Differential wake | Common-mode wake | Count over wake | Ready margin of the wake |
|---|---|---|---|---|
| typical, 3.0 V | 11.45 us | 13.20 us | 1.477 | 6.30 us |
| slow, 3.0 V | 11.56 us | 13.69 us | 1.424 | 5.81 us |
| slow, 3.6 V | 11.54 us | 13.62 us | 1.432 | 5.88 us |
| fast, 3.0 V | 11.35 us | 12.78 us | 1.526 | 6.72 us |
| sf, 3.0 V | 11.37 us | 12.81 us | 1.522 | 6.69 us |
| fs, 3.0 V | 11.54 us | 13.66 us | 1.427 | 5.84 us |

ready still followed the settled output at every point, with at least 5.8 us to spare, but the count no longer covered the wake 1.5 times at typical, slow and fs. With the load that comp_low switched, the same wake took 13.18 us at slow, -40 C, 3.0 V (1.479 times), so the load cost about 0.5 us and the common mode itself the rest. 1.5 times the slowest wake, 13.69 us, needed 411 clocks, above the 396 that keep ready within 20 us of enable_req, so the window of the count was closed.

The overshoot came from a lag network in the CMFB's sense path, and with it removed (design note "Common-mode overshoot after a late iref") the window is open again and STARTUP_CYCLES stays 390:

| Corner (-40 C, iref 10 us late) | Differential wake | Common-mode wake | Count over wake | Ready margin of the wake |
|---|---|---|---|---|
| typical, 3.0 V | 11.45 us | 12.57 us | 1.551 | 6.93 us |
| slow, 3.0 V | 11.56 us | 12.75 us | 1.529 | 6.75 us |
| slow, 3.6 V | 11.54 us | 12.69 us | 1.537 | 6.81 us |
| fast, 3.0 V | 11.35 us | 12.36 us | 1.578 | 7.14 us |
| sf, 3.0 V | 11.37 us | 12.39 us | 1.574 | 7.11 us |
| fs, 3.0 V | 11.54 us | 12.73 us | 1.532 | 6.77 us |

The window now runs from 383 clocks (1.5 times 12.75 us) to 396.

Runs: `signoff sim signoff/sense_channel.toml mode_change -j 2`, every mode-change row at its points, and `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.0 --at temp=-40 --at iref_delay=10u --at supply_case=0 --at startup_cycles=0 -j 1` on the copy with the earlier load cells. The table after the fix is from `signoff sim signoff/sense_channel.toml mode_change startup track wake -j 8` on the tree with the CMFB's divider removed.
