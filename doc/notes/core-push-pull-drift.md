# Push and pull drifting apart with temperature

The net output current of the class-AB stage moved by up to +14 uA per side at ff, 105 C, which the common-mode loop had to absorb.

- Cause: the pull-mirror input device and its output copy ran at different drain voltages, so their ratio moved with temperature and corner.
- Fix: the follower tap of the NMOS cascode reference was raised, so the mirror input node sits nearer the output device's drain voltage.

Run: ngspice at ff, 105 C on the same scratch testbench of sense_amp_core; the testbench is not kept in the repository.
