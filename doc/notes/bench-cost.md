# Bench cost

A whole CI run took 222 CPU minutes (user plus system) on 8 cores, and the budget is 130 once the benches' cost is cut. On the extracted core each transient time point costs about two Newton iterations of about 3 ms, so a transient bench costs in proportion to its time points. The step and track benches sat at their step cap over long settled stretches, and the start-up bench ran 60 us past the last arrival.

We cut a bench only where its figure does not move. Each bench was run at the typical corner once on the tree before the change and once after, with the same points, under `/usr/bin/time -f '%e s wall %U user %S sys'`. CPU below is user plus system. The machine was shared with other simulations, so a single time can be off by about 20%. The CPU per run comes from re-running one run deck of each kind in its run folder, the old and the new deck side by side, so that both saw the same load.

## Step

The bench steps the shunt from -50 to +50 mV and back. settle_ns is the later of the two edges' last exit from a 1 mV band about the step's final value, which is the mean of the step's last 0.5 us. Every time point sat at the 2 ns cap, so the cost followed the record's length.

- The record is now a 0.2 us lead and two steps of 1.5 us (3.2 us, 1621 time points), in place of 5 us each (15 us, 7521 time points). The operating point holds the output flat, and over the old 5 us lead it moved by less than 0.001 uV.
- A step now fails, printing no figure, when its output leaves the band after the final-value window opens, 1.0 us after the edge. Any settling up to the 1000 ns limit is read in full, and no figure is cut short by the end of the record. The slowest point of the last channel run (slow, 105 C, 3.0 V) settles in 304 ns.
- Cutting the old records at typical to 1.5 us steps moves the final values by at most 1 uV and the figures by at most 0.01 ns.
- The 2 ns cap stays. At typical, 105 C, 3.0 V a 4 ns cap moved settle_ns from 245.6 to 244.8 ns and a 10 ns cap to 239.0 ns, because the band exit is interpolated between time points.
- Only pa, ret, outp and outn are saved. That alone saved about 3%.

| Point (typical) | Before: rise, fall, settle_ns | After: rise, fall, settle_ns |
|---|---|---|
| -40 C, 3.0 V | 234.2, 233.9, 234.2 | 234.2, 233.9, 234.2 |
| -40 C, 3.6 V | 232.5, 232.3, 232.5 | 232.5, 232.3, 232.5 |
| 105 C, 3.0 V | 245.6, 245.1, 245.6 | 245.6, 245.1, 245.6 |
| 105 C, 3.6 V | 244.4, 244.1, 244.4 | 244.4, 244.1, 244.4 |
| CPU of the command | 214.9 s (110 s wall) | 67.1 s (37 s wall) |

At the slowest point the figures are 303.8 and 303.2 ns before and after.

Runs: `signoff sim signoff/sense_channel.toml step --corner typical -j 2`, and `signoff sim signoff/sense_channel.toml step track --corner slow --at vdd=3.0 --at temp=105 -j 2`.

## Track

The bench sends nine 2 us levels from -80 to +80 mV through the channel and reads the error and the output common mode at the last time point of every level and of the lead. Every time point sat at the 5 ns cap.

- The lead is now 0.5 us in place of 4 us. Over the old lead the output moved by less than 0.01 uV.
- The step cap is now 50 ns (18.5 us, 549 time points, in place of 22 us and 4470 time points). The truncation-error control still takes short steps on the edges, and the cap binds only once a level has settled. At the ends of the levels the values move by at most 6e-8 % of full scale and 2.1e-4 mV, against printed resolutions of 0.001 % and 0.01 mV.
- The levels stay at 2 us. The output common mode has a tail of about 0.3 us after each edge, and at typical, 105 C, 3.0 V vocm_error_mv reads 17.99 mV 1 us into the levels, 17.94 mV at 1.5 us and 17.93 mV at 2 us.
- Only pa, ret, outp, outn and vcmref are saved.

| Point (typical) | Before: error_pct, vocm_error_mv | After: error_pct, vocm_error_mv |
|---|---|---|
| 3.3 V, 27 C (function_typical) | 1.006, 7.087 | 1.006, 7.087 |
| -40 C, 3.0 V | 0.8937, 4.414 | 0.8937, 4.414 |
| -40 C, 3.6 V | 0.8452, 1.438 | 0.8452, 1.438 |
| 105 C, 3.0 V | 1.207, 17.93 | 1.207, 17.93 |
| 105 C, 3.6 V | 1.164, 13.83 | 1.164, 13.83 |
| CPU of the command | 219.5 s (146 s wall) | 41.4 s (24 s wall) |

The figures are also unchanged at slow, 105 C, 3.0 V (1.127% and 13.7 mV) and at sf, 105 C, 3.0 V, the worst point of the last channel run (1.335% and 26.66 mV). With the planted fault cmfb_inputs_swapped, typical at 3.3 V and 27 C reads 4.414% and 1453 mV with either deck.

Runs: `signoff sim signoff/sense_channel.toml track --corner typical -j 2`, the slow command above, `signoff sim signoff/sense_channel.toml track --corner sf --at vdd=3.0 --at temp=105 -j 2`, and `signoff sim signoff/sense_channel.toml track --corner typical --at vdd=3.3 --at temp=27 -j 2` on copies of the tree with `tests/faults/cmfb_inputs_swapped.patch` applied.

## Start-up

The start-up figure is the time from the last arrival (the end of the supply ramp, or of a late reference's ramp) until the three start-up checks pass for good, clipped at zero. The slowest start-up of the last channel run is 2.06 us.

- The record now runs 25 us past the last arrival, in place of 60 us. The checks must pass for at least the last 5 us of the record, so a start-up up to the 20 us limit is followed by 5 us of hold. A later one prints no figure and fails, as one that never settles does.
- ngspice takes the same time points up to the new end, since its first step follows tstep in both, so start_us is unchanged to the last digit and the waveforms agree within 1 nV.
- The runs with a 1 ms ramp keep nearly all their cost. Their step is capped at 0.2 us, so the ramp alone is 5000 time points at about 2.2 iterations each, and the shorter record removes 175 of 5344 time points. These 10 runs are two thirds of the bench's cost.
- Only outp, outn, vcmref and the supply meter's current are saved.
- KLU was tried. With a 1 ms ramp it needed 32310 Newton iterations against 11490 with the default solver. On the step bench it was 13% faster at the same figure. Every bench keeps the default solver.

| Point (typical) | start_us before | start_us after | vocm_peak_mv |
|---|---|---|---|
| 1 us ramp, -40 C | 1.499 | 1.499 | 598.1 |
| 1 us ramp, 105 C | 1.246 | 1.246 | 38.18 |
| 1 ms ramp, -40 C | 0 | 0 | -49.88 |
| 1 ms ramp, 105 C | 0 | 0 | -49.97 |
| late iref, -40 C | 1.513 | 1.513 | 623.4 |
| late iref, 105 C | 1.258 | 1.258 | 489.9 |
| late vcmref, -40 C | 0.9109 | 0.9109 | 43.01 |
| late vcmref, 105 C | 0.5754 | 0.5754 | 44.17 |
| CPU of the command | 153.8 s (83 s wall) | 113.2 s (58 s wall) | |

Over every corner and point the worst figures are those of the last channel run: 2.064 us (slow, -40 C, 1 us ramp), 1.985 us with a late iref (slow, -40 C) and 1.39 us with a late vcmref (fs, -40 C). That run of 40 start-ups took 578 s of CPU.

Runs: `signoff sim signoff/sense_channel.toml startup --corner typical -j 2` and, after the change, `signoff sim signoff/sense_channel.toml startup -j 2`.

### Output common-mode overshoot

After a fast supply ramp the output common mode rises through vcmref and overshoots before it settles. The bench prints the overshoot as vocm_peak_mv, the signed (outp + outn)/2 - vcmref furthest from zero from the first time point within the start-up check's 50 mV to the end of the record. No row judges it. A record that fails the start-up checks prints neither figure.

The search opens once vcmref has arrived. With a late vcmref, both it and the unpowered outputs start at 0 V, and the outputs then sit up to 1 V above the missing reference during the supply ramp. Counted from t = 0, those runs would read 875 to 992 mV at typical. Where the common mode arrives without overshoot, as with the 1 ms ramp, the figure is its value on entering the band, just inside 50 mV.

| Case | Worst vocm_peak_mv |
|---|---|
| every case | +695.1 (fs, -40 C, late iref) |
| 1 us ramp | +667.3 (fs, -40 C) |
| 1 us ramp, slow corner | +643.1 (-40 C) |
| late vcmref | +49.81 (fast, 105 C) |
| 1 ms ramp | -49.99 (sf, 105 C) |

## Cost per run and in CI

| Run | CPU before | CPU after | Runs in CI | CI CPU before | CI CPU after, estimated |
|---|---|---|---|---|---|
| step | 57.1 s | 15.1 s | 20 | 31 min | 8.2 min |
| track | 36.5 s | 8.2 s | 21 | 23 min | 5.2 min |
| startup, 1 ms ramp | 44.8 s | 42.9 s | 10 | | |
| startup, 1 us ramp | 7.5 s | 5.7 s | 10 | | |
| startup, late iref | 9.2 s | 7.6 s | 10 | | |
| startup, late vcmref | 8.6 s | 6.8 s | 10 | | |
| startup, all 40 | 700 s | 630 s | 40 | 18 min | 16.2 min |

The CPU per run is at typical, 105 C, 3.0 V for step and track and at typical, -40 C for the start-ups. Each CI estimate scales CI's own figure by the ratio of the CPU per run after to before, because a CI run costs more than a run here (31 min over 20 step runs is 93 s each). The three benches fall from 72 to about 30 CPU minutes. The start-up bench stays above 10 minutes because of its 1 ms ramps, which cost about 11 minutes in CI at the 0.2 us cap.
