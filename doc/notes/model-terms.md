# What the channel model holds and what it leaves out

The model (`pointsense/model.py`, run by the model bench) takes the core's open-loop curve vod(vid) from a DC sweep of the core with its real loads. The summing nodes are driven, their common mode follows the network's divider of the input and output common modes, and the CMFB and bias schematics close the core's common-mode loop. The network's Rf and Rin come from a DC run of the network cell at the loop's node voltages, with the output and sense pins swept, so the rppd voltage dependence is kept. The loop is solved by bisection at the full-scale end points (+-80 mV in the high gain) at -50, 0 and +100 mV input common mode, and the gain furthest from the nominal is kept, as the gain bench does. The low gain is solved the same way on its own taps (design note "The channel model in the low gain").

Terms, with their size over the model bench's 25 runs in `signoff run signoff/sense_channel.toml` (each corner at its own point and at 3.0 and 3.6 V, -40 and 105 C):

- The 2 ohm Kelvin leads add to Rin. Left out, they would move the model's gain error by 0.0175 to 0.022 pp (`lead_term_pp`), which is at the size the model must resolve, so they are a term.
- A single small-signal loop gain T at 0 V common mode, in place of the end points at three common modes, misses the end-point gain by at most 0.014 pp on the sound design (slow, -40 C, 3.0 V, where the gains at the three common modes spread most). The document "Sense channel architecture" (section Model) expected up to 0.18 pp. That figure does not hold for this core, whose curve is nearly straight over the +-1 mV that the loop leaves at its input. With the Rf string fault in place (`signoff sim signoff/sense_channel.toml model --corner typical` on a patched copy), the single T at the mean ratio misses by 0.23 pp, because unequal sides set the gain through their mean feedback factor and not their mean ratio.
- The summing nodes' common mode moves with the output common mode through the network. The core's sweep carries it, so it is in the curve.

Left out, and bounded by the agreement itself (at most 2.1e-4 pp over the same 25 runs, the limit being 0.2 pp):

- Current into the core's gates. The core's inputs are MOS gates, and the model's summing-node balance takes their current as zero.
- The sense pins' own current through the 50 mohm shunt, which shifts the bench's measured shunt voltage by under 1 uV.
- Interpolation of the core's curve between its 10 uV steps. The loop divides any error of the curve by 1 + T (75 to 130).

The offset is the core's offset referred through the noise gain over the signal gain, 1/(1 - beta), plus the output common mode times the two sides' difference in feedback factor, over the same 1 - beta. The offset bench of the model samples the core's curve by its output near the zero crossing, in one sweep of 43 points about 9 uV apart at the input, so its 30 samples at every corner take 4 to 6 s each (design note "Bench cost"). Its samples and the transistors' are separate mismatch draws, so the two agree only in distribution. Over 100 samples at typical (`signoff sim signoff/sense_channel.toml model_offset offset --corner typical --samples 100`) the sigma is 0.915 mV from the model and 0.887 mV on the transistors.

The noise adds the core's input density from .noise, raised by |Yin + Yf| / |Yin| from an AC run of the network, and 4kT (Rin + Rin^2/Rf) for each side. It leaves out the core's own input capacitance in that noise gain. With an estimated 2 pF on each summing node, that would raise the core's part by about 1% at 1 MHz and much less over the band. The model reads 0.1 to 0.2% below the transistors' noise run at the same corner, supply and temperature.

THD is taken from the same curve and network, solved at 256 points of one period of a sine of 80 mV amplitude at the sense pins, with the common mode held at 0 V, and read from an FFT up to the 9th harmonic. The loop gain's magnitude at 10 kHz is within 0.4% of its value at 1 kHz at every point of the loop bench in `signoff run signoff/sense_channel.toml`, so the quasi-static solve stands for 10 kHz.
