# Core open-loop gain of 524 in the first cut

The first core gave an open-loop gain of 524 with the real loads at typical, below the 700 or so that the gain row needs at the hot corners.

- Cause: the hv PMOS reaches a gm/ID of only 9.3 at the quad's first current density (0.5 uA per square), well short of the 16 that the plan's budget assumed, and the output resistance was limited by 1 um NMOS cascodes.
- Fix: the quad PMOS was doubled to 400/2 with the lifts scaled to keep equal densities, the NMOS output cascodes were lengthened to 2 um, and a tapped reference sets 0.59 V on the pull-mirror outputs. The gain rose to 765 at typical (596 to 957 over the corners run).

Run: ngspice at typical and at the corners on a scratch testbench of sense_amp_core with the project's gain network, 5 pF loads, 2 Mohm sense resistors and a PMOS-pair CMFB stand-in; the testbench is not kept in the repository.
