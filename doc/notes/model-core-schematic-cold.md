# Model bench stops on the core schematic when cold

The model bench's core deck (`benches/model_core.sp`) sweeps the core's open-loop curve with a servo that drives the input from the output error, so that only the sweep's first point needs a cold operating point. On the core's schematic at -40 C that point was the trouble.

## Failure

`signoff sim signoff/sense_channel.toml model --corner typical --schematic --at vdd=3.0,3.6 --at temp=-40` stopped at both points. The operating point of the sweep's first point (servo on, output target -1.2 V at -50 mV common mode) failed direct iteration, dynamic and true gmin stepping and source stepping, with singular-matrix warnings at the rppd strings' internal nodes. ngspice then fell back on its transient operating point, which ended with "timestep too small". On the tree before the output cmim grew, the same run at 3.0 V stopped earlier, because the core's open-loop sweep did not pass +-1.0 V (-0.906 to 0.894 V).

After the channel's output load changed, the 3.0 V point passed, but 3.6 V still stopped, now with "the core's output passes +-1.0 V outside -0.01..0.01 V at its input". The transient operating point had finished without error this time, but after its 10 us it was still off the curve: 53 mV at the core's input and -1.25 V at its output, where the curve gives about -0.9 mV for -1.2 V. The second point started from that state, fell back on the transient operating point again and landed at -0.148 V for -0.85 V. The sweep only reached the curve at its third point, so the window search read its ends from two false points. The extracted core passes at every point, because its operating point converges by gmin stepping.

## Attempts

| Attempt | Result at typical, -40 C, 3.6 V |
|---|---|
| transient operating point run for 200 us in place of 10 us (`optran 1 1 1 100n 200u 0`) | every failed point pays the 200 us, and the window search passed the bench's 20 minute limit |
| a shunt of 1 Tohm from every node to ground (`.option rshunt=1e12`) | source stepping finishes, and the first point lands on the curve (-0.90 mV for -1.20 V) |
| the same shunt at 100 Tohm and 1000 Tohm | both fell back on the transient operating point, which left the first point off the curve at 100 Tohm (0.160 V for -1.36 V) and the first four at 1000 Tohm |

## Fix

The core deck now sets `.option rshunt=1e12`. At 1.5 V the shunt draws 1.5 pA, which moves the core's open-loop gain by about 1e-5 and the channel's closed-loop gain not at all at the printed precision. ngspice adds the shunt to the matrix alone, so it makes no noise. Every one of the 30 points of the three model rows now converges on the schematic without the transient operating point, and the whole run takes 2.7 minutes.

On the extracted core at typical, 3.3 V, 27 C, the figures before and after:

| Figure | High gain, before | After | Low gain, before | After |
|---|---|---|---|---|
| model_gain_vv | 9.89891 | 9.89891 | 4.47456 | 4.47456 |
| transistor_gain_vv | 9.89892 | 9.89892 | 4.47456 | 4.47456 |
| gain_agreement_pp | 4.335e-05 | 4.462e-05 | 1.931e-05 | 2.034e-05 |
| noise_uvrms | 21.59 | 21.59 | 30.6 | 30.6 |
| core_gain_at_cm_0mv | 1109.14 | 1109.13 | 993.501 | 993.5 |

The gain agreement moves by about 1e-6 percentage points, inside the DC sweep's own convergence lag.

The thd and model_offset benches share the deck. At typical, thd reads -106.3 dB before and after, and model_offset over 5 samples reads -2.506956 mV before and -2.506966 mV after (3 sigma). On the schematic, thd passes at every corner (-108.3 to -101.5 dB).

On the schematic, the rows read at most 4.489e-05 (model_agreement, fs), 2.132e-04 (model_agreement_ends, typical, -40 C, 3.0 V) and 2.159e-05 percentage points (model_agreement_low, fs).

Runs: `signoff sim signoff/sense_channel.toml model --schematic --corner typical --at vdd=3.0 --at temp=-40 -j 1` and the same at 3.6 V before the change, `signoff sim signoff/sense_channel.toml model --schematic --corner typical,slow,fast,sf,fs -j 1` after it, `signoff sim signoff/sense_channel.toml model --corner typical --at vdd=3.3 --at temp=27 -j 1`, `signoff sim signoff/sense_channel.toml thd --corner typical -j 2` and `signoff sim signoff/sense_channel.toml model_offset --corner typical --samples 5 -j 2` before and after, and `signoff sim signoff/sense_channel.toml thd --schematic --corner typical,slow,fast,sf,fs -j 2` after. The attempts ran the core deck's window search alone on a copy of the 3.6 V run folder.
