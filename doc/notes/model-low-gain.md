# The channel model in the low gain

The model solves the low gain (4.5 V/V) with the same equations as the high gain. Only the tap that feeds the core changes, and with it the network's Rin and Rf, the summing-node level, the end points and the nominal.

| | High gain | Low gain |
|---|---|---|
| Core's input tap | sump, sumn | sump_lo, sumn_lo |
| Rin, Rf (rppd units) | 1, 10 | 2, 9 |
| Tap level with no signal | (10 vcm + 1.5)/11 | (4.5 vcm + 1.5)/5.5 |
| End points at the sense pins | +-80 mV | +-177.8 mV |
| Sense-pin sweep of the network run | +-60 mV | +-108.9 mV |

The bench takes the gain from the bench fixture's `gain_low`, which signoff sets in the environment and in the header, and it stops when the two disagree. The network and core decks pick the tap with an `.if` on `gain_low`. The Cf of the gain in force sits on its tap and the other one is grounded, as the switches leave it. The core's drive follows the network's measured ratio (4.4996), so its curve is taken at the low gain's summing-node levels of 0.23 to 0.35 V. The transistors' gain and noise benches run in the same gain, and the bench stops when the gain file's nominal column is not the model's.

- Over 25 low-gain runs (every corner at its own point and at 3.0 and 3.6 V, -40 and 105 C), the model agrees with the transistors within 1.3e-4 pp (typical, -40 C, 3.0 V).
- The leads move the low gain's error by 0.009 to 0.011 pp, half the high gain's share, because Rin is twice as large. They stay a term.
- The offset is referred through 5.5/4.5 in the low gain. The model_offset and thd benches run in the high gain alone and stop with `gain_low=1`.
- The model's noise in the low gain is 27.87 uVrms against the transistors' 27.99 (slow, -40 C, 3.0 V). One low-gain run takes 29 s of CPU, about as long as a high-gain run.

## Parameters written ahead of the fixture

Before this change, a model run with `gain_low=1` printed the high gain's figures throughout, the transistors' included (9.91 V/V), and its row passed.

- Cause: the bench copied each deck under its own `.param` lines, and the bench fixture's `.param gain_low=0` came later. ngspice keeps the last `.param` of a name.
- Fix: the bench writes its parameters after the deck's body. It also stops when the transistors' gain file holds another nominal than the model's, and when the network run's tap level is not that of the gain in force.

Runs: `signoff sim signoff/sense_channel.toml model --corner C --at gain_low=1 -j 2` at typical, slow, fast, sf and fs, and `signoff sim signoff/sense_channel.toml model --corner slow -j 2` before and after the change, which printed the same high-gain figures with byte-identical data files at the corner's own point.

| Corner | Model, low gain | Transistors, low gain | Agreement | Model, high gain | Transistors, high gain |
|---|---|---|---|---|---|
| typical | 4.47456 V/V | 4.47456 V/V | 1.9e-5 pp | 9.89892 V/V | 9.89893 V/V |
| slow | 4.47818 | 4.47818 | 5.2e-7 pp | 9.91464 | 9.91464 |
| fast | 4.46819 | 4.46819 | 7.5e-6 pp | 9.87288 | 9.87287 |
| sf | 4.47193 | 4.47193 | 1.8e-5 pp | 9.88835 | 9.88835 |
| fs | 4.47662 | 4.47662 | 2.2e-5 pp | 9.90717 | 9.90717 |
