# Low gain's worst points

The low gain's loop and step rows run at one point of each corner, the point where a first run over every point found the figure worst. That run took every corner at 3.0 and 3.6 V and -40 and 105 C on the extracted core, in the low gain, with no load and with the ADC's 5 pF for the loop, and with 5 and 10 pF for the step. All 80 runs converged.

| Corner | Differential margin, no load / 5 pF | Common-mode margin, no load / 5 pF | Settling, 5 pF / 10 pF |
|---|---|---|---|
| typical | 60.81 / 63.99 deg at -40 C, 3.6 V | 68.12 / 66.55 deg at 105 C, 3.0 V | 397.0 / 401.6 ns at 105 C, 3.0 V |
| slow | 61.76 / 64.82 deg at -40 C, 3.6 V | 71.63 / 70.13 deg at 105 C, 3.0 V | 491.2 / 497.9 ns at 105 C, 3.0 V |
| fast | 59.52 / 62.76 deg at -40 C, 3.6 V | 63.57 / 62.15 deg at 105 C, 3.0 V | 309.9 / 311.2 ns at 105 C, 3.0 V |
| sf | 59.72 / 63.02 deg at -40 C, 3.6 V | 63.52 / 62.13 deg at 105 C, 3.0 V | 312.2 / 314.0 ns at 105 C, 3.0 V |
| fs | 61.51 / 64.52 deg at -40 C, 3.6 V | 71.67 / 70.17 deg at 105 C, 3.0 V | 488.5 / 494.8 ns at 105 C, 3.0 V |

The low gain is worst where the high gain is: the differential margin at -40 C and 3.6 V, the common-mode margin and the settling at 105 C and 3.0 V, at every corner and with every load. The rows phase_margin_low, phase_margin_no_load_low, cm_phase_margin_low, cm_phase_margin_no_load_low, settling_low and settling_heavy_load_low therefore run at those points alone, 30 runs in CI in place of 120.

Extraction costs the low gain more margin than the high gain: 59.52 degrees at fast, -40 C, 3.6 V with no load, against 60.96 on the schematic, where the high gain loses 0.6 degrees. The figure stays 4.5 degrees above the limit.

Runs: `signoff sim signoff/sense_channel.toml loop --corner C --at vdd=3.0,3.6 --at temp=-40,105 --at gain_low=1 --at cload=0,5p` and `signoff sim signoff/sense_channel.toml step --corner C --at vdd=3.0,3.6 --at temp=-40,105 --at gain_low=1 --at cload=5p,10p`, for each corner, core extracted.

## Rows at every point

The other low-gain rows run at every point that the plan names. Their first runs, on the extracted core:

| Row | Worst | Points |
|---|---|---|
| gain_low | 4.4664 V/V (sf, 105 C, 3.0 V), 4.4664 to 4.4803 over all | every corner, 3.0 and 3.6 V, -40, 27 and 105 C |
| headroom_low | at least 250 mV, the sweep's reach, everywhere | every corner, 3.0 V, -40 and 105 C |
| noise_low | 36.76 uVrms (slow) | every corner, 105 C |
| supply_current_low | 0.951 mA (fast) | every corner, 3.3 V, 27 C |

Runs: `signoff sim signoff/sense_channel.toml gain --corner typical,slow,fast,sf,fs --at gain_low=1 --at vdd=3.0,3.6 --at temp=-40,27,105`, and the same for headroom, noise and supply at their rows' points.

## Benches without a low-gain row

The benches that hold only high-gain rows were run once in the low gain as well, at their rows' points on the extracted core, to show that they converge there too. Every run ended with its figures.

| Bench | Low-gain runs | Figure in the low gain |
|---|---|---|
| track | 21 | converges; error_pct reads about 55%, because the bench judges the output against 10 V/V |
| quiescent | 20 | idle current change at most 0.97% |
| startup (1 us and 1 ms ramps, late iref, late vcmref) | 40 | at most 2.91 us after the ramp, 2.85 us after a late iref (slow, -40 C) |
| psrr | 30 samples | mean - 3 sigma 68.7 dB at typical |
| mode_change | 20 | both gains in every run (design note "Mode-change timing") |

After reset the channel is in the high gain, so the start-up rows and the logic's start-up count hold the high gain's start-up.

Runs: `signoff sim signoff/sense_channel.toml track --corner typical,slow,fast,sf,fs --at gain_low=1`, and the same for quiescent and startup, and `signoff sim signoff/sense_channel.toml psrr --corner typical --at gain_low=1`.
