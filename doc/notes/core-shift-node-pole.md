# Phase lost to a pole on the shift node

With a 400/2 quad NMOS the differential loop lost several degrees to a pole at 8 to 10 MHz on the shift node.

- Cause: the quad NMOS gate puts about 1.9 pF on the shift node, which the shift diode drives from about 6 kohm.
- Fix: the quad NMOS went back to 200/2. The open-loop gain fell from 749 to 702 and the margin rose by about 1.5 degrees. Moving current from the lift source into the shift did not help, and a feed-forward capacitor helped only at an unrealistic size.

Run: ngspice at typical on the same scratch testbench of sense_amp_core; the testbench is not kept in the repository.
