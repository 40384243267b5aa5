# Wake with shunt current

The wake bench powers the channel down, holds it there and raises power_on at the pin, and the row wake times the start-up checks from that rise. Without shunt current the powered-down outputs already sit at 0 V differential, so the check on the differential output held before power_on rose and could not fail, and the low gain's differential wake was timed nowhere. The bench now holds the shunt at 90% of full scale in the gain in force (72 mV in 10 V/V, 160 mV in 4.5 V/V, from the fixture's full_scale), so that the output has to travel from about minus the shunt voltage, where the powered-down channel leaves it, to about 0.72 V in both gains.

## The differential check

The differential check compares outp - outn with the nominal gain in force times the shunt voltage, read across the bench shunt (v(pa) - v(ret)) as the mode_change bench reads it, in the start-up checks' own band of 20 mV. The start-up checks state that the channel has come up: the core has left its zero-current state, the common mode is regulated and the output carries the input. They are not a settling figure. The 20 mV band (2.5% of full scale) also holds the channel's static gain error, which at 90% of full scale is 6.1 mV in the high gain and 3.5 mV in the low gain at slow, -40 C, 3.0 V. A 1 mV band about the gain times the shunt, as in the step bench, would fail on that error alone, and one about the output's own final value would make the wake a second settling row. The wake's settling into 0.1% is held where ready depends on it, by ready_margin_late_iref and startup_cover in the mode_change bench.

The post script fails when the differential output lies within the band at any sample of the last microsecond before power_on rises, since the wake would then show nothing, and when either output still moves by more than 0.1 mV in that microsecond.

## Time powered down

The plan asks for at least 15 us and ten output time constants powered down before the wake. With the low gain's 14.7 pF now on each output in both gains, the outputs carry 12.6 + 14.7 pF of MIM and the 5 pF bench load, about 32 pF against 110 kohm, or 3.55 us. In the bench the slowest decay is that of the common mode, with 4.4 us at slow, -40 C (4.1 us differential), because the kit's worst-case resistors and capacitors are both high there. The 30 us hold was therefore 6.8 time constants, and the hold is now 45 us. In the last microsecond before power_on the outputs move by 7 to 11 uV at that point.

A cheaper start was tried: the transient starts from the operating point of the powered-down channel, with power_on low from t = 0 and a 2 us lead (power_off_hold = 0). ngspice finds no such operating point. Dynamic and true gmin stepping fail, source stepping stops on a singular matrix at a node of the gain network, and the transient operating point that follows leaves vod 3.7 mV (10 V/V) and 8.4 mV (4.5 V/V) short of the level that the 45 us hold reaches, still moving by 1.0 and 2.2 mV in the last microsecond (slow, -40 C, 3.0 V). The post script rejects both runs, and they took 64.8 s of CPU, more than the hold. The bench keeps the powered-up start and the hold.

| Point (slow, 3.0 V, -40 C) | wake_us, no shunt, 30 us hold | wake_us, 90% of full scale, 45 us hold |
|---|---|---|
| 10 V/V | 3.539 | 3.301 |
| 4.5 V/V | 3.544 | 3.345 |
| CPU of the command (both runs) | 59.8 s | 62.1 s |

Over every corner, 3.0 and 3.6 V, -40 and 105 C and both gains, the wake takes at most 3.396 us (fs, -40 C, 3.0 V, 10 V/V), and 3.345 us in 4.5 V/V (slow, -40 C, 3.0 V). The settled output lies at most 9.6 mV from the gain times the shunt voltage (sf, 105 C, 3.0 V, 10 V/V), and the outputs move by at most 18 uV in the last microsecond before power_on rises.

Runs: `signoff sim signoff/sense_channel.toml wake --corner slow --at vdd=3.0 --at temp=-40 --at gain_low=0,1 -j 1`, on the tree before the change and on the tree with it, one after the other; the same command with `--at power_off_hold=40u`, which gave the time constants above, and with `--at power_off_hold=0`; and `signoff sim signoff/sense_channel.toml wake --at vdd=3.0,3.6 --at temp=-40,105 --at gain_low=0,1 -j 1` for every corner (1034 s of CPU for the 40 runs).
