# Output common mode 72 mV low with a plain CMFB pair

The first error amplifier was a 40u/2u PMOS pair with its sense-side drain dumped into a diode. With a stand-in output stage it left the output common mode 72 mV below vcmref at typical.

- Cause: the output stage needed 6.7 uA of cmc against the 10 uA midpoint of the pair, and the pair ran at a gm/ID of about 9, so its transconductance into cmc was only about 45 uA/V.
- Fix: a 200u/1u pair in weak inversion, a fixed 10 uA source into cmc and an NMOS mirror that subtracts the sense-side drain current from it, so both halves of the pair act on cmc. The error fell to 15 to 23 mV on the stand-in. Going from 100 to 200 um of width cost about 3 degrees of common-mode phase margin through the larger drain capacitance on cmc.

Run: `signoff sim` at typical on a scratch testbench of sense_cmfb with a transistor stand-in for the core's output stage (40 uA push per side, cmc diode mirrored 4x into the pulls, 5 pF and 110 kohm per output); the testbench is not kept in the repository.
