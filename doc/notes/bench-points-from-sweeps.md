# Headroom bench too slow on the extracted core

Once the channel's rows ran on the extracted core, one run of the headroom bench took 5.6 to 9.4 minutes on a loaded machine, against 34 s on the schematic. With the gain and offset benches slowed the same way, a whole `signoff run signoff/sense_channel.toml` no longer fitted the half hour that CI aims at.

- Cause: the bench solved every one of its 142 points with its own operating point, which starts from nothing each time. The extracted core has one device per finger (615 in all, against 41 in the schematic), so each cold start takes about 3 s.
- Fix: the headroom, gain and offset benches take their points from DC sweeps of the shunt's return (or of the shunt current for the offset), so every point starts from its neighbour's solution. One headroom run now takes about 11 s on the extracted core. The files that the benches write are unchanged, and the figures agree: the headroom sweep at fast, 105 C, 3.0 V matches the old bench's output voltages within 0.9 uV, and the gain at sf, 105 C, 3.0 V reads 9.866 V/V both ways.

Runs: the headroom deck of `signoff run signoff/sense_channel.toml` at fast, 105 C, 3.0 V, re-run by ngspice in its run folder in both forms, and `signoff sim signoff/sense_channel.toml gain offset --corner sf --at vdd=3.0 --at temp=105`.
