# Bench cost

A whole CI run took 222 CPU minutes, and the channel's benches spend nearly all of it in ngspice on the extracted core. Three costs set a bench's time, and a sweep's own points are cheap next to them:

| Step | Cost |
|---|---|
| ngspice start with the kit's libraries and no devices | 0.18 s |
| parse of a deck with the extracted core (615 devices, about 80,000 lines once each instance's mismatch model is expanded) | 1.4 s |
| cold operating point of the core with its loads, or of the whole channel (direct iteration fails, then dynamic gmin stepping) | 530 to 1,160 Newton iterations, 1.5 to 3.5 s |
| one DC sweep point started from its neighbour's solution | 2 iterations (10 uV steps of the core's input) to 9 (0.5 mV steps) |

ngspice clears the solution before every analysis, so every `dc`, `ac`, `noise` and `tran` in a run starts from a cold operating point, also when the same circuit has just been solved. A bench therefore costs its launches times the parse plus its analyses times a cold operating point.

The figures above come from the decks that `signoff sim signoff/sense_channel.toml model_offset --corner typical --samples 5` and `signoff sim signoff/sense_channel.toml offset --corner typical --samples 5` wrote, run again by ngspice with `rusage` after each analysis. The time of one iteration moves by a factor of two with the other load on the machine, so the before and after runs below were taken back to back, twice.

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
