# Model bench stops on the core schematic when cold

`signoff sim signoff/sense_channel.toml model --corner typical --schematic --at vdd=3.0,3.6 --at temp=-40` stops at both points. The core deck's operating point with the servo on (`alter vservo dc = 1.0`) fails dynamic gmin, true gmin and source stepping, and the transient operating point that ngspice falls back on ends with "timestep too small". On the tree before the output cmim grew, the same run at 3.0 V stopped earlier, because the core's open-loop sweep did not pass +-1.0 V (-0.906 to 0.894 V).

- Cause: not traced. The extracted core passes at every point of the model rows in CI, so the failure is the schematic netlist's operating point at -40 C, not the model's equations.
- Fix: none yet. The model rows run on the extracted core, and the item is on the pending list as model_core_schematic.

Runs: the command above on this tree, and the same at 3.0 V on a worktree of 0787409.
