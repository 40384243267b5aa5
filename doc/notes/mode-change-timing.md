# Mode-change timing

The mode_change bench runs sense_gain_ctrl inside the channel's own transient. Icarus runs the RTL through d_cosim, compiled in each run from `rtl/sense_gain_ctrl.sv` with a one-line timescale file ahead of it. Bridges at the corner's vddd with 0.5 ns edges drive the three controls through the logic's 1 kohm output impedance into the channel's level shifters, switches and channel, all as transistors. vdd ramps over 1 us, and reset is released at the end of the ramp with a 20 MHz clock already running. The shunt ramps with the supply to 70 mV, inside both full scales, and holds. The low gain is requested at 22 us and the high gain at 24 us.

For the first ready and for each change, the post script prints the settling time in the step bench's 0.1% band (1 mV of the differential output about the mean of the plateau's last 0.5 us), the error at the first clock edge after ready against the nominal gain in force as a share of its full scale, and ready minus settling. Settling is timed from the reset release for the first ready, and from the last switch change for a gain change, which is where the logic's count starts. The script also counts the clock edges between reset release and the first ready, and between each last switch change and its ready, against the counts that the compiled RTL declares (STARTUP_CYCLES plus the two synchroniser flops, then SETTLE_CYCLES), and it stops on any difference.

## First run over every point

Every corner at 3.0 and 3.6 V and -40 and 105 C, core extracted, with SETTLE_CYCLES = 11. The logic counted 402, 11 and 11 clocks at every point, as fed.

| Corner | Point | Settling: start, to low, to high | Worst error | Least ready margin |
|---|---|---|---|---|
| typical | 105 C, 3.6 V | 248.0 / 369.1 / 200.2 ns | 1.018% | 180.9 ns |
| typical | 105 C, 3.0 V | 296.4 / 369.0 / 203.3 ns | 1.055% | 181.0 ns |
| slow | 105 C, 3.6 V | 313.3 / 464.2 / 257.0 ns | 0.947% | 86.0 ns |
| slow | 105 C, 3.0 V | 371.6 / 462.8 / 261.3 ns | 0.985% | 87.2 ns |
| fast | 105 C, 3.0 V | 233.5 / 280.6 / 150.2 ns | 1.149% | 269.4 ns |
| sf | 105 C, 3.0 V | 277.8 / 281.9 / 152.6 ns | 1.168% | 268.1 ns |
| fs | 105 C, 3.6 V | 284.2 / 463.8 / 253.9 ns | 0.932% | 86.6 ns |
| fs | 105 C, 3.0 V | 328.3 / 462.3 / 257.4 ns | 0.968% | 88.1 ns |

At -40 C every corner settles faster and keeps 7 to 24 ns more margin. The change to the low gain is always the slowest event, because the switched cmim must charge to the output's 1.5 V, which pulls the output common mode down for a few hundred nanoseconds. The slowest point is 105 C at every corner, with 3.6 V for typical, slow and fs and 3.0 V for fast and sf (at typical the two supplies differ by 0.1 ns). The rows mode_change and ready_margin run at 105 C, 3.6 V for typical, slow and fs, and mode_change_fast_sf and ready_margin_fast_sf at 105 C, 3.0 V for fast and sf. The error is largest at 3.0 V, but it is the static gain error of the high gain (1.17% at sf), which the gain rows hold at every point.

Runs: `signoff sim signoff/sense_channel.toml mode_change --corner typical,slow,fast,sf,fs --at vdd=3.0,3.6 --at temp=-40,105 -j 2`, with the bench entry in place.

## Counts

- SETTLE_CYCLES was 11, from the 347 ns mode change of the third review's copy of the circuit. The channel's slowest change takes 464.2 ns (slow, 105 C, 3.6 V), so 550 ns left only 1.18 times the settling against the 1.5 that the logic's sequence asks for, although ready_margin was positive. SETTLE_CYCLES is now 15 (750 ns, 1.62 times).
- STARTUP_CYCLES stays 400 (20 us). The slowest start-up with a late iref is the late_iref row's 2.29 us from the iref's arrival, 11 us after the ramp's end (slow, -40 C), so 13.3 us after reset release, and 1.5 times that is 19.9 us. The bench's first ready settles within 420 ns of the reset release at every point with iref present, and ready rises 20.1 us after it.
- Changing SETTLE_CYCLES moves the logic's flow figures, which CI reruns.

## Failures met

- No operating point with the shunt live at t = 0. With 70 mV on the sense pins and vdd at 0 V the initial operating point failed at slow, -40 C, 3.0 and 3.6 V ('timestep too small'). The shunt current now ramps with the supply.
- d_cosim waits for ever on a missing image. When iverilog fails, d_cosim only warns of mismatched input counts and ngspice then idles. The deck checks the compile's status and quits with status 1, so the run fails within seconds.
- A planted cut of SETTLE_CYCLES to 2 reads ready_margin_ns -362.8 and error_pct 5.00 at slow, 105 C, 3.0 V, against the 2% limit.
