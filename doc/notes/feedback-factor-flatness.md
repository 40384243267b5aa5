# Feedback factor not flat to 100 MHz

With Cf across each Rf, the feedback factor of the gain network was expected to stay flat well past crossover. Driving outn from an ideal source with 100 fF on the summing node, it rises past +1 dB at 61 MHz (typical), 48 MHz (slow) and 78 MHz (fast), and reaches +3 to +6 dB at 100 MHz.

- Cause: the Rf string of ten 2 um rppd units carries about 181 fF to the substrate, spread along 100 kohm (an RC of about 18 ns). No single lumped Cf compensates a distributed line at every frequency. Above the line's corner the factor tends to Cf/(Cf + C_sum), about 0.30 against 1/11.
- Fix: none in the network. The loop bench uses the drawn network with its distributed load and never an ideal divider. Cf itself is sized from the core's summing-node capacitance and the loop margin, not from this figure: it is 300 fF in the first core (see the note on the feedback capacitor and the core input) and 340 fF (15 um x 15 um) since the core went to half length (see the note on that change). An early 55 fF value was tried here first, where a 13 fF Cf flattens the top end but cuts a notch near 100 MHz and 38 fF droops by 3.9 dB.

Run: ngspice AC on a scratch deck of sense_gain_network driven from an ideal source at outn, at typical, slow and fast; the deck is not kept in the repository.
