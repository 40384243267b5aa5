# Quad NMOS near triode at slow, +100 mV

After the push-mirror drop was raised to 0.5 V with a 10/1 diode, the open-loop gain fell to 590 at ss, -40 C, 3.0 V with the input common mode at +100 mV.

- Cause: the larger drop pulled the quad NMOS drain (the push-mirror input) down toward its gate minus threshold.
- Fix: the push-mirror diode was widened to 20/1, which lowers its source-gate voltage and gives the quad NMOS drain its margin back.

Run: ngspice at ss, -40 C, 3.0 V on the same scratch testbench of sense_amp_core; the testbench is not kept in the repository.
