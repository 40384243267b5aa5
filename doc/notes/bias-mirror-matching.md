# Bias mirror mismatch of 1%

The first bias mirrors used 16u/4u bottom devices and gave a sigma of 1.0% on each output over 30 typical samples.

- Cause: 64 um2 of gate area is too little for the kit's NMOS threshold mismatch at the mirror's overdrive.
- Fix: 32u/8u bottom devices, which give a sigma of 0.55% (ibcore) and 0.60% (ibcmfb).

Run: `signoff sim` with `--samples 30` at typical on a scratch testbench of sense_bias alone (a 10 uA PMOS-mirror feed and diode loads standing in for the core and CMFB); the testbench is not kept in the repository.
