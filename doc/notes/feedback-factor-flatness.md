# Feedback factor not flat to 100 MHz

With Cf across each Rf, the feedback factor of the gain network was expected to stay flat well past crossover. Driving outn from an ideal source with 100 fF on the summing node, it rises past +1 dB at 61 MHz (typical), 48 MHz (slow) and 78 MHz (fast), and reaches +3 to +6 dB at 100 MHz.

- Cause: the Rf string of ten 2 um rppd units carries about 181 fF to the substrate, spread along 100 kohm (an RC of about 18 ns). No single lumped Cf compensates a distributed line at every frequency. Above the line's corner the factor tends to Cf/(Cf + C_sum), about 0.30 against 1/11.
- Fix: none in the network. Cf stays at 55 fF (a 6 um x 6 um cmim), because it gives phase lead near the loop's crossover of 20 to 35 MHz. A 13 fF Cf flattens the top end but cuts a notch near 100 MHz, and 38 fF droops by 3.9 dB. The loop bench therefore uses the drawn network with its distributed load and never an ideal divider.

Run: ngspice AC on a scratch deck of sense_gain_network driven from an ideal source at outn, at typical, slow and fast; the deck is not kept in the repository.
