# Common-mode overshoot after a late iref

Once the mode-change bench counted the output common mode in every settling time, the late-iref wake no longer met startup_cover. With iref arriving 10 us after power_on, the differential output settled 11.56 us after power_on (slow, -40 C, 3.0 V), but the common mode overshot vcmref by 375 mV and re-entered 50 mV only at 13.69 us. The 390-clock count then covered the wake 1.424 times, and 1.5 times would have needed 411 clocks, above the 396 that keep ready within 20 us of enable_req.

- Cause: the CMFB's sense network. The 2 Mohm sense resistors were bypassed by 0.15 pF from each output, and a 0.29 pF cmim (XCS) from the sense node to vss halved the bypass above about 1 MHz. That makes the sense path a lag network, unity at DC and about one half at high frequency, with its pole near 0.27 MHz and its zero near 0.53 MHz, below the common-mode crossover of about 1.2 MHz. While the outputs rise at about 0.8 V/us after iref arrives, the sensed common mode lags by a few hundred millivolts, so the loop turns the pull on late, and the doublet then leaves a slow tail of about 0.35 us. The tail is not slew-limited, since the CMFB's pull is far from its limit there.
- Fix: XCS is removed, so the bypass reaches the pair's gate undivided. The loop's gain above the sense corner rises, and the doublet below the crossover goes.

| Run (slow, -40 C, 3.0 V, iref 10 us late) | Wake, differential / common mode | startup_cover |
|---|---|---|
| landed CMFB | 11.56 / 13.69 us | 1.424 |
| tail current 1.5 times (a third tail device) | 11.56 / 13.70 us | 1.424 |
| XCS removed | 11.56 / 12.75 us | 1.529 |

The common-mode margin rose with the change, because the doublet's phase lag at the crossover went with it. Over the 20 loop points (every corner, 3.0 and 3.6 V, -40 and 105 C) the worst common-mode margin with the ADC's load went from 61.59 to 68.65 degrees, with no load from 62.87 to 69.45 degrees, and in the low gain from 62.12 to 69.18 degrees. The differential margins did not move (75.87 degrees at fast, -40 C, 3.6 V, and 62.37 degrees in the low gain). The tail-current trial left the tail at 20 uA.

After the change the late-iref rows read at least 1.529 (startup_cover_slow, slow, -40 C, 3.0 V) and 1.532 (startup_cover, fs), and output_common_mode reads at most 26.67 mV (sf, 105 C, 3.0 V), against 26.68 mV before.

Runs:
- `signoff sim signoff/sense_channel.toml mode_change --corner slow --at vdd=3.0 --at temp=-40 --at iref_delay=10u -j 1`, on the landed CMFB, with a third tail device, and with XCS removed
- `signoff sim signoff/sense_channel.toml loop --corner sf,fast,typical,slow,fs --at vdd=3.0,3.6 --at temp=105,-40 -j 5`, before (design note "Output common mode at a gain change") and after
- `signoff sim signoff/sense_channel.toml mode_change startup track wake -j 8`, after

The 1 ms start-up ramps then stopped with 'timestep too small' at typical, -40 C, 0.58 ms into the ramp, with the 5 us step cap that the start-up bench had just taken (design note "Bench cost"). A 2 us cap or a 1 us cap passes that point, and the bench now uses 2 us.
