# Phase margin of 22 degrees with a 55 fF Cf

With the core in place and Cf at 55 fF, the differential loop had a phase margin of 22 degrees at typical, at a crossover of 9.5 MHz (`signoff sim signoff/sense_channel.toml loop --corner typical`).

- Cause: the core puts about 2.3 pF on each summing node, mostly the 400/2 quad PMOS gate. The plan's 55 fF assumed a summing node of about 100 fF, so the feedback factor fell with frequency through Rf against that capacitance.
- Fix: the compensated-divider rule with the real summing-node capacitance gives about 270 fF, and Cf is now a 14 um x 14 um cmim (about 300 fF). The margin is 59.1 to 61.9 degrees over all five corners at 3.0 and 3.6 V and -40 and 105 C (`signoff sim signoff/sense_channel.toml loop`).
