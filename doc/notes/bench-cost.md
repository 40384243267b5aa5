# Bench cost

A whole CI run took 222 CPU minutes (user plus system) on 8 cores, and the budget is 130 once the benches' cost is cut. We cut a bench only where its figure does not move, and each cut below shows its figures at one corner before and after. The channel's benches spend nearly all of their time in ngspice on the extracted core, and these costs set a bench's time:

| Step | Cost |
|---|---|
| ngspice start with the kit's libraries and no devices | 0.18 s |
| parse of a deck with the extracted core (615 devices, about 80,000 lines once each instance's mismatch model is expanded) | 1.4 s |
| cold operating point of the core with its loads, or of the whole channel (direct iteration fails, then dynamic gmin stepping) | 530 to 1,160 Newton iterations, 1.5 to 3.5 s |
| one DC sweep point started from its neighbour's solution | 2 iterations (10 uV steps of the core's input) to 9 (0.5 mV steps) |

ngspice clears the solution before every analysis, so every `dc`, `ac`, `noise` and `tran` in a run starts from a cold operating point, also when the same circuit has just been solved. A bench therefore costs its launches times the parse plus its analyses times a cold operating point.

The figures above come from the decks that `signoff sim signoff/sense_channel.toml model_offset --corner typical --samples 5` and `signoff sim signoff/sense_channel.toml offset --corner typical --samples 5` wrote, run again by ngspice with `rusage` after each analysis. The time of one iteration moves by a factor of two with the other load on the machine, so the before and after runs below were taken back to back, twice.

On the extracted core each transient time point costs about two Newton iterations of about 3 ms, so a transient bench costs in proportion to its time points. The step and track benches sat at their step cap over long settled stretches, and the start-up bench ran 60 us past the last arrival.

## Step, track and start-up

Each bench was run at the typical corner once on the tree before the change and once after, with the same points, under `/usr/bin/time -f '%e s wall %U user %S sys'`. CPU below is user plus system. The machine was shared with other simulations, so a single time can be off by about 20%. The CPU per run comes from re-running one run deck of each kind in its run folder, the old and the new deck side by side, so that both saw the same load.

### Step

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

### Track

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

### Start-up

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

### Cost per run and in CI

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

## Model benches and DC benches

### What changed

- model_offset ran three launches for each sample: the network, a coarse sweep of the core over +-10 mV and a fine sweep in 10 uV steps over the window that the coarse one found, with two cold operating points in the core. It now runs the core once. A servo in `benches/model_core.sp` sets the core's input to target minus vod, and one sweep of the target over +-0.21 V in 10 mV steps samples the same curve at 43 points about 9 uV apart at the input. The offset is read from that curve at vod = 0, as before.
- model and thd run the core in one ngspice session, which the bench feeds step by step through a pipe (`Session` in `pointsense/model_bench.py`). A table of sources in the core deck lets one DC sweep of a counter cover all three input common modes, so the core takes three cold operating points (window search, fine sweep, noise) in place of seven for the model, and two in one launch in place of two launches for thd. The window search sweeps the output by the servo over +-1.2 V in 0.2 V steps and puts the fine window's ends on the old coarse sweep's 0.5 mV lattice, just past +-1 V, which are the ends that the coarse sweep gave. The fine sweep covers the same 10 uV points as before, each common mode rising.
- gain visits its six end points in one DC sweep of a counter, which sets the shunt current and its return, so it takes one cold operating point in place of two. The shunt current turns round at +100 mV in 0.4 A steps, because a single step across full scale left the next point 1.3 uV short of its settled output. The model bench runs the same deck for its transistor gain.
- quiescent holds its three common modes for 5, 10 and 10 us in place of 20 us each, with a 200 ns step limit in place of 50 ns, and saves only the six vectors that it writes. The first plateau starts from the operating point, and after each step the supply current is within 5e-9 of its final value in 5 us, before the last 5 us are averaged.
- offset and psrr are unchanged. The offset bench has one operating point and three points, and psrr's two AC analyses each need their own operating point.

Tried and left out:

- Solver options on the core's operating point (noopiter, gminfactor 3 to 1000, itl1, itl2, gminsteps 20, nodedamping, gshunt) gave 666 to 1,266 iterations against 766, and gshunt moves the outputs.
- Source stepping alone (`optran 0 0 1 0 10u 0`) takes two thirds of the iterations on the model_offset sweep (690 against 1,030 over five samples) and half to four thirds on the channel's decks. It leaves the model_offset curve 4 and 10 nV off its reltol=1e-7 value in two of five samples, where gmin stepping matches that value at the printed resolution, and with reltol=1e-7 it fails.
- Nodesets from the circuit's own solution bring the operating point down to 9 iterations, but ngspice reads them only when it parses the deck (1.4 s), and nodesets rounded to 10 mV do not help.
- ngspice's transient operating point (`optran 0 0 0 100n 10u 0` and longer) fails with timestep too small.
- numpy's OpenBLAS threads cost 0.57 s of CPU at every import, but signoff sets OPENBLAS_NUM_THREADS=1 for every post and command script already.

### CPU at typical

User plus system time of each command, before on the unchanged tree and after, in two rounds (r1, r2). `signoff sim` spends about 3.7 s of its own on each command (the supply bench at typical against its deck run alone), which is taken off before the share per run. The whole-run estimate is the CI run's figure for the bench times that share.

| Bench | Runs at typical | Before, r1 / r2 | After, r1 / r2 | After / before per run | CI runs | Whole run, before / estimated after |
|---|---|---|---|---|---|---|
| model_offset | 5 | 47.2 / 60.9 s | 23.5 / 34.2 s | 0.45 / 0.53 | 150 | 57 / 28 min |
| model | 5 | 180.4 / 243.7 s | 125.2 / 147.0 s | 0.69 / 0.60 | 25 | 32 / 20 min |
| thd | 1 | 11.5 / 16.4 s | 11.7 / 15.1 s | 0.89 (three runs of the bench alone) | 5 | under 2 min, about 10% less |
| gain | 36 | 188.2 / 254.8 s | 133.9 / 166.2 s | 0.71 / 0.65 | 90 | 17 / 11.5 min |
| quiescent | 4 | 54.9 / 73.5 s | 25.1 / 29.8 s | 0.42 / 0.37 | 20 | 8 / 3.2 min |
| offset | 5 | 21.0 / 31.0 s | 22.1 / 31.2 s | unchanged | 180 | 18 / 18 min |
| psrr | 5 | 37.5 / 45.2 s | 35.3 / 43.3 s | unchanged | 30 | 6 / 6 min |

Together these benches go from about 140 to about 89 CPU minutes of a whole run. At the slow corner, where quiescent_common_mode is worst, quiescent prints the same four figures in 33 s against 79 s, model_offset the same five samples in 38 s against 78 s, and the model bench takes 155 s against 272 s. The thd ratio comes from three alternate runs of `python3 -m pointsense.model_bench thd` with the SIGNOFF_ variables and the header and cells of the typical corner's run (14.8 to 15.1 s before, 13.1 to 14.1 s after), because a single run is within the scatter of `signoff sim`.

Commands, each with `/usr/bin/time -f '%e s wall %U user %S sys'`, on the unchanged tree with `--out build/NAME_before_rN` and on this one with `--out build/NAME_after_rN`:

- `signoff sim signoff/sense_channel.toml model_offset --corner typical --samples 5 -j 2`
- `signoff sim signoff/sense_channel.toml model --corner typical -j 2`
- `signoff sim signoff/sense_channel.toml thd --corner typical -j 2`
- `signoff sim signoff/sense_channel.toml gain --corner typical -j 2`
- `signoff sim signoff/sense_channel.toml quiescent --corner typical -j 2`
- `signoff sim signoff/sense_channel.toml offset --corner typical --samples 5 -j 2`
- `signoff sim signoff/sense_channel.toml psrr --corner typical --samples 5 -j 2`
- at the slow corner, once each: `signoff sim signoff/sense_channel.toml quiescent --corner slow -j 2`, the same for `model_offset --samples 5` and for `model`

### Figures before and after

Every printed figure of model_offset (offset_mv, core_offset_uv, ratio_p, ratio_n of all five samples, and the row's -2.349658 to 1.482226 mV), thd (-106.3 dB), quiescent (change_pct 0.8804, 0.7088, 0.444 and 0.3301 %), offset and psrr is the same before and after.

The gain bench prints 34 of its 36 runs at typical the same. Two move by one count in the sixth digit, and the model bench's transistor gain and its agreement move with them:

| Run | Figure | Before | After | reltol=1e-7 |
|---|---|---|---|---|
| gain, typical, 27 C, 3.0 V | gain_vv | 9.89632 | 9.89631 | 9.89630 |
| gain, typical, -40 C, 3.0 V | gain_at_cm_-50mv | 9.91158 | 9.91159 | 9.91158 |
| model, typical, 27 C, 3.3 V | gain_agreement_pp | 8.835e-05 | 4.329e-05 | |
| model, typical, -40 C, 3.0 V | gain_agreement_pp | 1.686e-04 | 2.145e-04 | |
| model, typical, -40 C, 3.6 V | gain_agreement_pp | 6.405e-05 | 3.141e-05 | |
| model, slow, -40 C, 3.0 V | gain_agreement_pp | 1.339e-06 | 1.512e-06 | |
| model, slow, -40 C, 3.6 V | gain_agreement_pp | 6.662e-05 | 3.234e-05 | |

The cause is the solver's tolerance, not the cut. With reltol=1e-4 a sweep point converged from its neighbour stops up to about 1 uV short of its settled output, in the direction that the sweep came from, and a cold operating point can be up to 10 uV off. Each form of the gain deck leaves up to two end points as much as 0.8 uV off, at different points, so each prints within 2e-5 of the reltol=1e-7 gain. That is one count of the sixth digit of the gain and 1e-4 percentage points of the model's agreement, against a limit of 0.2. The model's own gain (model_gain_vv, model_gain_error_pct) prints the same before and after at every point, and core_gain_at_cm, loop_gain_at_cm and small_signal_gain_at_cm move by one count of their sixth digit at a few points, from the same lag in the core's curve. core_offset_uv and offset_mv of the model bench at the nominal corners are numerical zeros (below 2e-5 uV, with no mismatch) and differ between the two forms.

Runs: the gain decks of `signoff sim signoff/sense_channel.toml gain --corner typical` in both forms, run again by ngspice with `.option reltol=1e-7 vntol=1e-10 abstol=1e-15`, and the model_offset bench run again in its sample folders with the same option.

## Power-down benches

### Mode-change clock

With the power-down, every mode-change run holds the 19.5 us start-up count from power_on, and the rows that hold the wake add six runs with a late iref. The first CI run with them, of an earlier cut of the power-down that is not kept in the history, took 35.4 minutes and 204 CPU minutes, against the budget of 30 minutes and 200 CPU minutes, and 40.6 of its run-folder minutes were the eleven mode-change runs, with three more in the SETTLE_CYCLES fault.

The bench's clock was an analog pulse with 2 ns edges into the logic's input bridge. Each edge's two corners are breakpoints, and after each the step restarts from a tenth of the edge and doubles back up to the 5 ns cap, so a 50 ns period took about 26 time points (15,814 in the 28 us record at slow, 105 C, 3.6 V). The clock is now a sine through vddd/2 that crosses it where the 2 ns edge did, and a repeated PWL with one corner a period, 10 ps after each rising crossing, makes the step land on every rising edge that the logic acts on. A clock read by the logic from a digital source file stopped the co-simulation on a time reversal (design note "Bench failures met while building the power-down"). A sine alone (no grid) took half the time, but the bridge then saw each edge at the first time step past it, up to 5 ns late, and ready_margin moved by up to 4.6 ns; that version was not kept. Falling edges, on which the logic does nothing, may still reach the bridge up to one step late.

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner typical --at vdd=3.6 --at temp=105 -j 1` and `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.0 --at temp=-40 --at iref_delay=10u -j 1`, before and after. The two pulse runs went side by side (with the logic's flow for part of the time), and each sine-and-grid run went alone, on an 8-core machine, so the CPU times compare within about 10%.

| Point | Clock | ready_margin_ns (low / high) | settle_ns (wake / low / high) | error_pct | wake_ready_us | CPU of the command |
|---|---|---|---|---|---|---|
| typical, 105 C, 3.6 V | pulse | 379.93 / 549.4 | 804.1 / 370.1 / 200.0 | 1.018 | 19.621 | 227 s |
| typical, 105 C, 3.6 V | sine and grid | 380.16 / 549.84 | 804.1 / 369.8 / 200.2 | 1.018 | 19.621 | 153 s |
| slow, -40 C, 3.0 V, iref 10 us late | pulse | 305.67 / 509.46 | 11430 / 443.8 / 240.2 | 0.7396 | 19.621 | 251 s |
| slow, -40 C, 3.0 V, iref 10 us late | sine and grid | 306.34 / 509.78 | 11430 / 443.7 / 240.2 | 0.7396 | 19.621 | 163 s |

The margins move by up to 0.7 ns. With the pulse, the bridge saw each edge at the first time step past its crossing, 0.2 to 0.8 ns into the edge, and the logic's outputs carried that delay; now it sees it 10 ps after the crossing. The clock counts are unchanged at every run (3, 390, 15 and 15).

The planted SETTLE_CYCLES fault now names the row ready_margin_fast_sf (fast and sf at 105 C, 3.0 V), whose two runs go side by side, in place of ready_margin with three runs, of which the third waited for the first two. With SETTLE_CYCLES = 2 both rows read a margin below zero (design note "Mode-change timing").

### No-logic bench

The no_logic bench runs 25 us past the vdd ramp. With a 1 ms ramp and a 0.2 us step cap the ramp alone was 5000 time points, with the channel's switches all settled in their safe state within the first microseconds. Slow ramps now run with a 5 us cap, and a breakpoint grid (a 1 us pulse from the ramp's end) keeps the 25 us after the ramp at the old step. Run: `signoff sim signoff/sense_channel.toml no_logic --corner typical --at vdd=3.6 --at temp=-40,105 --at supply_ramp=1m -j 2`, on a copy with the 0.2 us cap and on the tree, back to back.

| Point (typical, 3.6 V, 1 ms ramp) | 0.2 us cap: safe_state_us, supply_off_ua | 5 us cap and grid |
|---|---|---|
| -40 C | 0, 1.919e-05 | 0, 1.918e-05 |
| 105 C | 0, 0.003265 | 0, 0.003265 |
| CPU of the command | 117.5 s (60 s wall) | 31.9 s (18 s wall) |

## Script start and the model bench's noise run

Each post script and each command bench starts a Python process that imports NumPy, and OpenBLAS then starts one thread per core, which spin for a while. On the 8-core machine one post script (`python3 -m pointsense.post offset` on one offset run folder) took 0.17 s of wall time and 0.63 to 0.76 s of CPU time, and 0.12 to 0.14 s with one OpenBLAS thread. The package now sets OPENBLAS_NUM_THREADS to 1 where the environment leaves it unset. A CI run starts about a thousand such scripts.

The model bench ran the noise bench's deck for the channel's noise, with the AC run that gives the noise bench its bandwidth. The model bench reads only the noise, so it sets transfer=0, which leaves out the AC run and its cold operating point. The noise bench keeps it.

| Check | Before | After |
|---|---|---|
| the 167 post scripts of `signoff sim signoff/sense_channel.toml` with every analog bench at typical, run again in their folders with one thread | | the same output in every folder |
| `signoff sim signoff/sense_channel.toml model noise model_offset thd --corner typical -j 8`, on 2fce261 and then on 0853a39, back to back | 80.3 s wall, 439.2 s CPU | 73.7 s wall, 398.2 s CPU, and the same 323 printed figures |

Two solver options were tried at typical and not kept. With KLU as the linear solver and without the direct Newton attempt (`.option klu noopiter` in the configuration's spice options), every analog bench at typical took 2773.6 s of CPU time against 2800.6 s (`signoff sim signoff/sense_channel.toml` with the 22 analog benches, `--corner typical -j 8`, on 2fce261 and then on a copy with the option and the model bench's change above), but ngspice refuses a noise analysis under KLU, so the noise and model benches failed, and some leakage figures moved in their fourth digit (the level shifter's static_low_na from 5.84e-05 to 5.834e-05 nA, the no-logic supply current from 3.399e-05 to 3.414e-05 uA). On one offset run, KLU alone saved about 8%. Without the direct Newton attempt, which never converges on the channel, the offset run gave the same output to the last digit, because dynamic gmin stepping starts afresh, but it saved only about 3%, within the spread of back-to-back runs.

## Mode-change start-up count

The gain-change rows (mode_change, ready_margin, their fast_sf rows and mode_change_common_mode) judge the gain changes alone. Their runs now compile the RTL with STARTUP_CYCLES = 80 in place of 390 (`iverilog -Psense_gain_ctrl.STARTUP_CYCLES=80`, from the bench parameter startup_cycles that the rows set) and raise enable_req 0.1 us after the reset release in place of 2 us, so the record ends at 10.25 us in place of 28 us. Both shifts are whole clock periods, so every request keeps its clock phase. The late-iref rows and the supply record keep the RTL's own count. The post script reads both counts from the image that Icarus compiled in the run, checks them against the run's copy of the RTL and the deck's startup_cycles, and counts the clocks against them.

| Figure (typical, 105 C, 3.6 V) | RTL's own count, 390 | startup_cycles = 80 |
|---|---|---|
| settle_ns_low / high | 335.5 / 251.1 ns | 335.5 / 251.1 ns |
| ready_margin_ns_low / high | 314.54 / 398.92 ns | 314.54 / 398.92 ns |
| error_pct_low / high | 0.2545 / 1.017 % | 0.2545 / 1.017 % |
| common_mode_mv_low / high | 13.53 / 12.64 mV | 13.53 / 12.64 mV |
| clocks counted: power_on, start-up, low, high | 3, 390, 13, 13 | 3, 80, 13, 13 |
| CPU of the command | 164.5 s (164.8 s wall) | 86.2 s (86.6 s wall) |

Every figure of the gain changes is unchanged. The wake itself runs 1.9 us sooner after the supply ramp and moves in its last digit (settle_vod_ns_start 1095 against 1094 ns, common_mode_mv_start 12.62 against 12.65 mV), and with the short count it is printed but not judged.

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner typical --at vdd=3.6 --at temp=105 --at iref_delay=0 --at supply_case=0 --at startup_cycles=0 -j 1`, and then the same with `--at startup_cycles=80`, back to back on the 8-core machine with other simulations beside them.

The supply record (design note "Mode-change timing") is 80 us long, because its events are fixed: vdd arrives 25 us after enable_req, each of its two wakes takes the full count, and the dip lasts 7 us. One record in place of two saves one wake of 20 us, and CI runs it at one point. CPU per run and in CI, from the runs of the design notes on this machine:

| Run | Record | CPU per run | Runs in CI | CI CPU |
|---|---|---|---|---|
| gain changes, count 80 | 10.25 us | 86 s | 5, and 2 in the SETTLE_CYCLES fault | 10.0 min |
| gain changes, iref 10 us late, count 390 | 28 us | 156 s | 6 | 15.6 min |
| supply record, count 390 | 80 us | 428 s | 1 | 7.1 min |
| every mode-change run | | | 14 | 32.8 min |

The same runs took 13 records of 28 us before (11 for the rows and 2 for the fault), about 160 s each or 34.7 min. The short count saves 9.1 min, which pays for the supply record and leaves the mode-change runs about 5% cheaper.

A longer step cap was tried on the short record and not kept. With 10 ns in place of 5 ns the command took 78.1 s against 86.2 s and with 20 ns 69.3 s (both run side by side, so the times compare only roughly), but the settling times moved, because the band exit is interpolated between time points: 335.5 and 251.1 ns became 334.4 and 249.8 ns with 10 ns and 333.8 and 248.3 ns with 20 ns. The errors and the common mode stayed the same. Every settled stretch of a record costs 13 time points a clock period at the 5 ns cap, so the long records (the late-iref wakes and the supply record) spend most of their time waiting for ready. The clock grid's breakpoints are a small part of that: the late-iref record at slow, -40 C, 3.0 V took 150.3 s without the grid against 165.9 s with it (7243 against 8902 time points), and it moved the margins by up to 4.5 ns and wake_ready_us from 19.621 to 19.625 us, so a grid that is kept only where the logic's outputs change would save well under 10% of those runs. Runs: `signoff sim signoff/sense_channel.toml mode_change --corner typical --at vdd=3.6 --at temp=105 --at iref_delay=0 --at supply_case=0 --at startup_cycles=80 --at max_step=10n -j 1`, the same with 20n, and `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.0 --at temp=-40 --at iref_delay=10u --at supply_case=0 --at startup_cycles=0 -j 1` on the tree and, side by side, on a copy without the grid source.

## CI time of the run of f06794a against 82e3ba9

The two runs below are `.ci/run` on clean clones with an empty HOME, on one 8-core machine with nothing else of the project running, one after the other: 82e3ba9 first, then f06794a. f06794a adds the rows mode_change_common_mode, ready_margin_supply, mode_change_supply, mode_change_common_mode_supply, shift_follow_vddd and shift_safe_after_sag, the supply record, the wake with shunt current and a 45 us hold, the follow search and sag of the vddd_detect bench at 3.0 V as well as 3.6 V, and the planted fault supply_good_ignored. Its cuts are the gain-change runs with a compiled start-up count of 80 (design note "Mode-change timing") and the 2 us step cap on the start-up bench's 1 ms ramps.

| Step of .ci/run | 82e3ba9: wall, CPU | f06794a: wall, CPU |
|---|---|---|
| make test | 17.5 s, 0.3 min (431 tests) | 46.5 s, 0.8 min (526 tests) |
| make layout | 2.9 s, 0.1 min | 3.4 s, 0.1 min |
| signoff run signoff/sense_amp_core.toml | 21.7 s, 1.9 min | 24.8 s, 2.1 min |
| signoff run signoff/sense_channel.toml | 1897 s, 208.8 min (60 rows, six faults) | 1743 s, 206.3 min (66 rows in 1533 s, seven faults in 209 s) |
| whole .ci/run, with the apt step | 32.4 min, 211.2 min | 30.3 min, 209.3 min |

CI's CPU time is 0.99 times that of 82e3ba9, against the plan's 0.85, so the budget is not met and stands on the pending list. The wall time fell by 2.1 minutes, mostly in the faults, whose SETTLE_CYCLES runs are now short. Each bench's share, as the sum over its run folders of the time from the folder's first to its last file (one ngspice thread a run, so close to its CPU time), in minutes:

| Bench | Runs | 82e3ba9 | f06794a |
|---|---|---|---|
| mode_change | 11, then 12 | 30.1 | 32.6 |
| offset | 180 | 21.6 | 19.9 |
| loop | 50 | 18.2 | 19.1 |
| model | 30 | 17.8 | 18.8 |
| model_offset | 150 | 17.4 | 17.4 |
| wake | 40 | 14.7 | 16.4 |
| step | 35 | 16.1 | 15.1 |
| gain | 120 | 13.2 | 13.6 |
| startup | 40 | 18.0 | 10.1 |
| vddd_detect | 10, then 20 | 0.5 | 2.3 |
| every other bench | | 34.6 | 36.9 |
| faults (settle_cycles_cut) | | 11.3 | 4.9 |
| faults (the others) | | 12.9 | 10.6 |

The start-up cut saved 7.9 minutes and the short gain-change count about 7 minutes of runs and 6.4 of the fault, but the supply record (about 7 minutes, one 80 us record), the wake's longer hold and the follow search took most of it back. The other benches moved by a few percent either way, the machine's own spread.

What is left to reach 0.85 without removing a row, point, sample or corner was looked at and not found at equal quality:
- The long mode-change records (six late-iref wakes and the supply record, about 24 minutes) spend most of their time at the 5 ns step cap with the channel settled, 13 time points a clock period. A 10 or 20 ns cap and a record without the clock grid were tried and not kept, because they moved the settling times by 1 to 4.5 ns (section Mode-change start-up count).
- Every run pays about 1.8 s to parse the extracted core and 4 to 5 s for each cold operating point by dynamic gmin stepping (section Model benches and DC benches), which is most of offset, model_offset, gain and loop. Solver options, source stepping, KLU and hand-written nodesets were tried there and not kept.
- The wake bench's 45 us hold runs at the 0.2 us cap of the wake itself; a longer cap for the hold alone would change the wake's time points.

Runs: `HOME=$(mktemp -d) CI=true bash -c 'time bash .ci/run'` in a fresh clone of each commit, with a copy of the shared folder beside it, first 82e3ba9 and then f06794a. A first run of 82e3ba9 with other simulations beside it took 228.8 CPU minutes and 45.4 minutes, and is not used for the ratio.

## CI time of the run of 6a5fbed

The run below is `.ci/run` on a clean clone of 6a5fbed with an empty HOME, on an 8-core machine with nothing else of the project running. Its benches are those of the power-down's first runs below, with the scripts held to one OpenBLAS thread, the model bench's noise run without its AC run, and the vddd detector's bench 30 us longer for its two holds. Its datasheet tables and plots came out byte for byte as those of the earlier runs.

| Step of .ci/run | Wall | CPU (user + sys) |
|---|---|---|
| make test (431 tests) | 22 s | 0.4 min |
| make layout | 3 s | 0.1 min |
| signoff run signoff/sense_amp_core.toml | 20 s | 1.8 min |
| signoff run signoff/sense_channel.toml (60 rows in 1198 s, six faults in 198 s) | 1397 s | 162.3 min |
| whole .ci/run, with the apt step | 1445 s (24.1 min) | 164.5 min |

Against the two earlier runs (191.7 and 226.7 CPU minutes), the cut accounts for about 9% of the benches that it touches at typical and about 0.6 s of CPU time for each of the roughly thousand scripts, and the rest is the machine's spread from run to run.

## CI time of the power-down's first runs

The power-down added the rows supply_current_off (10 runs), supply_current_no_logic and safe_state_no_logic (20 no_logic runs), wake (40 runs), vddd_detect_current (10 runs on the detector and four level shifters), six mode-change runs with a late iref for wake_ready, ready_margin_late_iref and startup_cover, and the planted fault core_source_on_in_power_down (make layout and two power_down runs). Every mode-change run also holds the 19.5 us start-up count from power_on. The run below is `.ci/run` on a clean clone of a commit of an earlier cut of the power-down, not kept in the history, whose circuits, bench decks and configuration 2fce261 carries unchanged. It ran with an empty HOME, on an 8-core machine, with the mode-change clock and the SETTLE_CYCLES fault as above.

| Step of .ci/run | Wall | CPU (user + sys) |
|---|---|---|
| make test (427 tests) | 30 s | 0.5 min |
| make layout | 4 s | 0.1 min |
| signoff run signoff/sense_amp_core.toml | 28 s | 2.5 min |
| signoff run signoff/sense_channel.toml (60 rows in 1388 s, six faults in 259 s) | 1648 s | 188.6 min |
| whole .ci/run, with the apt step | 1713 s (28.6 min) | 191.7 min |

The run before the clock change took 35.4 minutes and 204.0 CPU minutes, with the model bench failing early on a missing include, so a full run of it would have cost more.

A second `.ci/run` on a clean clone of a later commit of that cut, which changed only documents, took 33.2 minutes and 226.7 CPU minutes (make test 22 s, make layout 3 s, the core's configuration 24 s and 2.0 CPU minutes, the channel's 1943 s and 224.3 CPU minutes, of which its 60 rows took 1678 s and its six faults 265 s). Its values.csv gives the datasheet's tables byte for byte. Nothing else of the project ran beside it, so the 18% between the two runs is the machine's own spread, and the budget's margin in the first run is smaller than that spread.

A cut of the start-up bench in the manner of the no-logic bench (a 5 us step cap on 1 ms ramps, with a breakpoint grid from the ramp's end) was tried and not kept. At typical with a 1 ms ramp, start_us stayed 0 at -40 and 105 C and the command's CPU fell from 422.9 to 108.5 s (six runs, the late-reference rows included), but vocm_peak_mv, which the datasheet's start-up table gives, moved from -49.95 to -46.21 mV at -40 C and from -49.96 to -49.39 mV at 105 C, and the late-reference start-ups on a 1 ms ramp moved by up to 24 ns. Run: `signoff sim signoff/sense_channel.toml startup --corner typical --at supply_ramp=1m --at temp=-40,105 -j 2`, on a copy with the old deck and on the tree with the cut, side by side.

## CI time of the run of de00eea

The second gain added 19 project rows: the low gain's rows on the existing benches (30 gain, 20 loop, 10 step, 10 headroom, 30 offset, 5 noise, 5 supply and 5 model runs), the switch and level-shifter block benches (20 runs each, on one cell), the mode_change bench (5 runs at about 2.4 CPU minutes each, most of it the 20 us start-up count at a 20 MHz clock) and the planted SETTLE_CYCLES fault, which reruns ready_margin at its three corners one after another. The run below is `.ci/run` on a clean clone of de00eea with an empty HOME and no shared/ beside it, on an 8-core machine, with nothing else running. Its values.csv is identical to that of the sign-off run of 56b12e3.

| Step of .ci/run | Wall | CPU (user + sys) |
|---|---|---|
| make test (380 tests) | 9 s | 0.1 min |
| make layout | 2 s | 0.1 min |
| signoff run signoff/sense_amp_core.toml | 17 s | 1.5 min |
| signoff run signoff/sense_channel.toml (49 rows in 898 s, five faults in 416 s) | 1314 s | 120.9 min |
| whole .ci/run, with the apt step | 1344 s (22.4 min) | 122.6 min |

The faults' 416 s is mostly the SETTLE_CYCLES fault's three mode-change runs in a row. A loop run costs its four cold operating points, about 3.3 s each on one unloaded thread by dynamic gmin stepping (typical, -40 C, 3.0 V), and almost nothing for its AC sweeps: the same deck with 2 points a decade in place of 20 took as long.

## CI time of the run of f5855ac

The core's output cmim grew to 12.6 pF per output in f5855ac, which added the rows phase_margin_no_load and cm_phase_margin_no_load (10 loop runs) and settling_heavy_load (5 step runs), and the noise bench gained an AC run of the channel for the closed-loop bandwidth. That AC run needs a second cold operating point and took one noise run on the extracted core from about 3.6 to 6.3 s at typical. The model bench runs the same noise deck, so its 25 runs pay it too. The run below is `.ci/run` on a clean clone of f5855ac with an empty HOME and no shared/ beside it, on an 8-core machine.

| Step of .ci/run | Wall | CPU (user + sys) |
|---|---|---|
| make test (297 tests) | 9 s | 0.2 min |
| make layout | 3 s | 0.1 min |
| signoff run signoff/sense_amp_core.toml | 24 s | 1.9 min |
| signoff run signoff/sense_channel.toml (30 rows in 907 s, four faults in 87 s) | 994 s | 109.2 min |
| whole .ci/run, with the apt step | 1034 s (17.2 min) | 111.4 min |

The channel's configuration took 109.2 CPU minutes against 78.4 in the run of 573037d. The new runs above account for about 6.5 minutes of that, at the wall times that each run folder shows. The rest is the machine, since the same configuration run in the checkout an hour earlier, with other simulations beside it, took 99.8 CPU minutes for the same figures, and a whole CI run of 0787409, whose benches are those of 573037d, took 95.4 CPU minutes. A later `.ci/run` on a clean clone of 1702d1f, with the same benches and identical figures, took 12.0 minutes and 85.0 CPU minutes in all, 83.3 of them in the channel's configuration.

## CI time of the run of 573037d

CI's cost is counted in wall time and in CPU time (user plus system of `time bash .ci/run`), because a later machine may have only two cores. `.ci/run` prints both for each of its steps. The run below is `.ci/run` on a clean clone of commit 573037d, with an empty HOME, on an 8-core machine. It is the last run before the core's output cmim grew to 12.6 pF per output.

| Step of .ci/run | Wall | CPU (user + sys) |
|---|---|---|
| make test (235 tests) | 9 s | 0.1 min |
| make layout | 4 s | 0.1 min |
| signoff run signoff/sense_amp_core.toml (DRC, LVS, extraction, 16 core gain runs, layout fault) | 34 s | 2.0 min |
| signoff run signoff/sense_channel.toml (29 rows in 652 s, four faults in 50 s) | 702 s | 78.4 min |
| whole .ci/run, with the apt step | 752 s (12.5 min) | 80.6 min |

The logic's three benches took 58 s of CPU in that run (the flow 57.6 s, printed by the flow bench as flow_cpu_s, and the RTL bench and reset test about a second), so CI without the logic took about 79.6 CPU minutes. The last CI run before the benches' cost was cut took 222 CPU minutes and 31.5 minutes on 8 cores, on a machine where every run cost more: the old step deck took 93 s a run there and 57 s here. Scaled by the per-run ratios measured above on one machine, the same benches come to about 130 CPU minutes on that run's scale.

## Bench times

One ngspice run of each bench at the typical corner on the extracted core, on one thread. The extracted core holds one device per finger (617 in all since the output plates doubled), so every run is several times slower than on the schematic. Each run parses the extracted netlist (about 1.4 s) and solves a cold operating point for every analysis (1.5 to 3.5 s), and these two costs set most benches' time. The gain, offset and headroom benches step their points with DC sweeps, which start every point from its neighbour's solution, and the gain bench takes all its end points in one sweep. The three model benches run the network deck and then the core deck in one ngspice session (`benches/model_network.sp`, `benches/model_core.sp`), and the model bench also the gain and noise decks of the whole channel. The rows for gain, step, track, start-up, quiescent and the model benches are from the sections above, taken with `signoff sim` at typical on a shared machine. The noise row is from one run at typical after the bench gained its AC run. The other benches are unchanged, and their rows are the earlier single-run times. The runs-in-CI column is that of f5855ac.

| Bench | Runs in CI | One run |
|---|---|---|
| gain (rows gain and gain_mismatch) | 90 | 3.6 to 4.5 s |
| loop (rows phase_margin, cm_phase_margin and the two no-load rows) | 30 | 56 s |
| step (rows settling and settling_heavy_load) | 25 | 15 s |
| offset (rows offset and offset_corners) | 180 | 6.3 s |
| noise, with the AC run for the bandwidth | 5 | 6.3 s |
| supply | 5 | 6.6 s |
| headroom | 10 | 11 s |
| startup, 1 us ramp | 10 | 5.7 s |
| startup, 1 ms ramp | 10 | 43 s |
| startup, late iref or vcmref | 20 | 6.8 to 7.6 s |
| quiescent | 20 | 5.3 to 6.5 s |
| track | 21 | 8.2 s |
| psrr | 30 | 6.3 s |
| model (block runs, model, whole-channel gain and noise) | 25 | 24 to 29 s |
| model_offset | 150 | 4.0 to 6.1 s |
| thd | 5 | 8 to 11 s |
| core_gain (core configuration) | 16 | 5.1 s |
| DRC of the core (kit deck, one thread) | 1 | 8 to 10 s |
| LVS of the core (Magic and Netgen) | 1 | 2 to 3 s |
| extraction of the core (capacitance) | 1 | 2 to 3 s |

## Start-up bench on the 1 ms ramps

The plan now reads vocm_peak_mv on a 1 ms ramp as the output common mode on entering the start-up check's 50 mV band, not as an overshoot, so the cut that was tried and not kept for the power-down's first runs is made. A ramp longer than 10 us runs with a 5 us step cap, and a breakpoint grid from the ramp's end (a 1 us pulse, as in the no-logic bench) keeps the record fine where the start-up checks are read. On a 1 us ramp the grid starts after the record, so those runs and the late-reference rows keep their time points. At typical with a 1 us ramp the records hold the same 417 (-40 C) and 353 (105 C) time points before and after, the waveforms agree within 0.06 uV, and start_us (2.38 and 2.24 us) and vocm_peak_mv (337.5 and 213.6 mV) are unchanged.

| Point (typical, 1 ms ramp) | 0.2 us cap: start_us, vocm_peak_mv | 5 us cap and grid |
|---|---|---|
| -40 C | 0, -49.66 | 0, -49.08 |
| 105 C | 0, -49.97 | 0, -49.72 |
| time points in the record | 5158 and 5146 | 968 and 864 |
| CPU of the command (both runs) | 144.1 s (145 s wall) | 41.6 s (42 s wall) |

Over every corner the 1 ms ramp still starts up within the ramp (start_us 0 at all ten points), and vocm_peak_mv lies between -44.04 mV (slow, -40 C) and -49.93 mV (slow, 105 C). The run of a 1 ms ramp falls from about 72 to 21 s of CPU at typical, and the bench's 40 runs from about 700 to about 190 s, so the start-up bench's share of a CI run falls by about two thirds.

Runs: `signoff sim signoff/sense_channel.toml startup --corner typical --at supply_ramp=1m --at temp=-40,105 --at iref_delay=0 --at vcmref_delay=0 -j 1`, on a copy of the tree before the change and then on the tree, one after the other while another measurement ran on the machine, and the same command without `--corner typical` on the tree for every corner. The 1 us ramps were compared with the same command and `--at supply_ramp=1u`.

After the CMFB's sense divider was removed (design note "Common-mode overshoot after a late iref"), the 5 us cap stopped the 1 ms ramp at typical, -40 C with 'timestep too small' 0.58 ms into the ramp. The bench now caps slow ramps at 2 us. At every corner at -40 and 105 C start_us stays 0, vocm_peak_mv lies between -47.85 mV (sf, -40 C) and -49.98 mV (fast, 105 C), and a record holds 1135 to 1238 time points. One run of that deck at typical, -40 C took 18.0 s of CPU with the 2 us cap and 23.9 s with a 1 us cap, run side by side, against about 72 s at the 0.2 us cap. Runs: `signoff sim signoff/sense_channel.toml startup --at supply_ramp=1m --at temp=-40,105 --at iref_delay=0 --at vcmref_delay=0 -j 8`, and the failing run's deck with each cap.

## Power-down benches after the output cmim change

The wake bench now holds 45 us powered down in place of 30 us, ten output time constants with the low gain's output cmim connected in both gains, and runs with shunt current (design note "Wake with shunt current"). A run takes about 839 time points in place of 750, and the two runs at slow, -40 C, 3.0 V took 62.1 s of CPU against 59.8 s before. A cheaper start from the powered-down operating point is not available, because ngspice does not find it.

The vddd_detect bench gained the sag and the follow search (design note "vddd detector"), 70 us more record and 6113 time points in place of 2644. One run at slow, -40 C, 3.6 V took 7.5 s of CPU against 4.5 s, and the bench runs at 3.0 V as well for the new rows, 20 runs in place of 10.

Runs: `signoff sim signoff/sense_channel.toml wake --corner slow --at vdd=3.0 --at temp=-40 --at gain_low=0,1 -j 1` and `signoff sim signoff/sense_channel.toml vddd_detect --corner slow --at vdd=3.6 --at temp=-40 --at supply_ramp=1u -j 1`, each on a copy of the tree before the change and then on the tree.

## Other benches

The loop, offset, step and psrr benches were read for a cut that keeps their figures and none was found. A loop run's four AC analyses each solve their own cold operating point, and the two injections of Middlebrook's method cannot share one AC run. Running the differential and common-mode injections together relies on the layout's symmetry, so the figures would move. The offset bench is one parse and one operating point with three sweep points. The step bench keeps its 2 ns cap (section Step), and psrr's two AC analyses each need their own operating point. None of them was changed.
