# pointsense-amp

A fully differential current-sense channel on IHP SG13G2 (sg13_hv devices). It senses the low-side shunt in a power amplifier's ground return and drives the housekeeping ADC at a 1.5 V output common mode, with a closed-loop gain of 10 V/V held within 2% from 3.0 to 3.6 V and from -40 to 105 C. Full scale is +-80 mV at the sense pins, or 1.6 Vpp differential at the outputs.

The amplifier core is a self-biased cross-coupled class-AB stage after Chen and Chang ("Self-biased cross-coupled low-cost fully-differential CMOS operational amplifier", Electronics Letters 41(9), 2005, section "Proposed circuit"). PMOS source followers lift the summing nodes (about 0.14 V) into the quad's range, NMOS diodes shift them once more, and the quad's branch currents are mirrored with a current gain of about 6 into self-biased cascode outputs. Lift, shift and quad run at L = 1 um for gm/ID. The output is the core's only high-impedance node, so the loop is compensated by its load: a 6.3 pF MIM capacitor from each output to vss, drawn over the core, sets the dominant pole and holds the crossover at 11 to 16 MHz. There is no Miller capacitor and no cascode bias line.

```
            Rin             Rf, Cf
 sensep ──/\/\──● sump ───/\/\──────────────── outn
                │      ┌──────────────────────┐
                └─────►│ sense_amp_core       ├──► outp ──┤├ 5 pF
                ┌─────►│ lift, shift, quad,   ├──► outn ──┤├ 5 pF
                │      │ mirrors, cascodes    │
                │      └─────▲────────▲───────┘
 sensen ──/\/\──● sumn ───/\/\│────────│──────── outp
                              cmc      ibcore
   outp, outn ──► sense_cmfb ◄── vcmref     iref ──► sense_bias ──► ibcore, ibcmfb
```

| Cell | Contents |
|---|---|
| `sense_gain_network` | identical 10 kohm rppd units (2 um wide), Rin one unit, Rf ten units, a dummy at each string end, a 340 fF cmim across each Rf |
| `sense_amp_core` | lift followers, shift diodes, cross-coupled quad, push mirrors (K = 6) with split-diode cascode bias, flipped-follower pull mirrors (K = 5.25), fixed push and cmc-steered pull at the outputs, a 6.3 pF cmim from each output to vss that compensates the loop; drawn by `layout/sense_amp_core.py` |
| `sense_cmfb` | two 2 Mohm rhigh sense resistors with cmim bypass, one PMOS pair with current subtraction into cmc |
| `sense_bias` | stacked NMOS cascode mirror from iref to ibcore and ibcmfb |
| `sense_channel` | the four cells wired together (benches include it) |

| Port | Direction | Range |
|---|---|---|
| sensep, sensen | input | +-80 mV differential, common mode -50 to +100 mV |
| outp, outn | output | 1.5 V +- 0.4 V each, 5 pF each |
| vcmref | input | 1.5 V, gate only |
| iref | input | 10 uA sunk by the channel |
| vdd, vss | supply | 3.0 to 3.6 V |

## Results

The channel's figures are from the run of `signoff run signoff/sense_channel.toml` in `.ci/run` on a clean clone of commit 573037d, whose circuits, benches and configurations this commit carries unchanged. The core in that run is extracted from its layout (capacitance only), and the gain network, CMFB and bias are their schematics with estimated wire loads; signoff labels such a mixed run "on the schematic" because not every block is drawn. The specification holds the offset, noise and supply current on the schematic, so those three rows are also given from `signoff sim signoff/sense_channel.toml offset noise supply --schematic`, with the whole core as its schematic. The typical column covers the typical corner at the supply and temperature points of each row, and the last column is the worst over the typical, slow, fast, sf and fs corners.

| Row | Limit | Netlist | Typical corner | Worst corner |
|---|---|---|---|---|
| Closed-loop gain, end points of +-80 mV at -50, 0 and +100 mV common mode | 9.8 to 10.2 V/V | extracted core | 9.879 to 9.915 | 9.866 (sf, 105 C, 3.0 V) |
| Differential phase margin | >= 55 deg | extracted core | 60.9 to 64.1 | 60.3 (fast, -40 C, 3.6 V) |
| Common-mode phase margin | >= 55 deg | extracted core | 73.8 to 77.3 | 68.8 (sf, 105 C, 3.0 V) |
| 1 V step settling to 0.1% | <= 1000 ns | extracted core | 233 to 246 | 304 (slow, 105 C, 3.0 V) |
| Input offset, abs mean + 3 sigma, 30 samples | <= 6 mV | schematic | 3.40 | 3.45 (fast, project row) |
| Input offset, as above | <= 6 mV | extracted core | 2.00 | 2.04 (fs, project row) |
| Input noise, 1 kHz to 1 MHz, 105 C | <= 60 uVrms | schematic / extracted core | 24.9 / 24.9 | 26.0 / 25.9 (slow) |
| Supply current, 3.3 V, 27 C | <= 1.2 mA | schematic / extracted core | 0.946 / 0.946 | 0.959 / 0.959 (fast) |
| Headroom beyond the common-mode range, 3.0 V | >= 50 mV | extracted core | >= 250 (sweep reach) | >= 250 (sweep reach) |
| Start-up after the supply ramp (1 us and 1 ms) | <= 20 us | extracted core | 0 to 1.50 | 2.06 (slow, -40 C, 1 us ramp) |
| Staircase error, typical (function_typical) | <= 2% of full scale | extracted core | 1.01 | typical only |
| Staircase error (function) | <= 2% of full scale | extracted core | 0.85 to 1.21 | 1.34 (sf, 105 C, 3.0 V) |
| Output common-mode error | <= 50 mV | extracted core | 1.4 to 17.9 | 26.7 (sf, 105 C, 3.0 V) |
| Supply rejection at 1 MHz, mean - 3 sigma (stretch) | >= 50 dB | extracted core | 74.8 | typical only |
| Model gain error against the transistors, each corner at its own supply and temperature | <= 0.2 pp | model beside extracted core | 4.3e-5 | 4.5e-5 (fs) |
| THD at 1.6 Vpp, 10 kHz, on the model (stretch) | <= -60 dB | model | -106.3 | -101.4 (fast) |

The project's own rows sit beside them in the same configuration and run:

| Row | Limit | Netlist | Worst |
|---|---|---|---|
| gain_mismatch: gain, mean - 3 sigma of 30 samples at sf and fast, 105 C, 3.0 V | 9.8 to 10.2 V/V | extracted core | 9.847 (sf) |
| offset_corners: offset, 30 samples at every corner | <= 6 mV | extracted core | 2.04 mV (fs) |
| quiescent_common_mode: idle supply current at -50 and +100 mV input common mode against 0 mV | <= 10% | extracted core | 0.96% (slow, -40 C, 3.0 V) |
| late_iref: start-up, iref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 1.99 us (slow, -40 C) |
| late_vcmref: start-up, vcmref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 1.39 us (fs, -40 C) |
| model_agreement_ends: model gain error against the transistors at 3.0 and 3.6 V, -40 and 105 C | <= 0.2 pp | model beside extracted core | 2.1e-4 pp (typical, -40 C, 3.0 V) |
| model_offset: offset from the model, 30 samples at every corner | <= 6 mV | model | 2.47 mV (typical) |

The offset is lower on the extracted core because the kit draws its fixed width and length mismatch once per device instance, and the extracted netlist has one instance per finger (design note "Offset lower on the extracted core than on the schematic"). The kit's extraction holds no n-well capacitance, so the four signal wells are missing from the extracted core; a loop run on a schematic copy of the core with the drawn wells shows 0.5 degrees less margin (design note "Signal-well capacitance missing from the extracted core"), and the gap stays on the pending list.

The core's own configuration, `signoff run signoff/sense_amp_core.toml`, ends `SIGNOFF PASS`: zero DRC errors in the kit's deck, an LVS match of its 41 devices and 8 ports, and an open-loop differential gain of at least 800 with the gain network, CMFB, bias and 5 pF as loads (831 at sf, 105 C, 3.0 V, the lowest of typical, slow, fast and sf at 3.0 and 3.6 V and -40 and 105 C). Its planted layout fault (the split wells tied to the drains) is caught by LVS. The crossings of process, passives, supply and temperature that the corners leave out, Cf at +-10% and a 300-sample offset run are recorded in doc/crossings.md (`make crossings`, outside CI).

The channel model (`pointsense/model.py`) is built at every corner from block runs of the core, with its CMFB and bias, and of the gain network. It solves the loop at the end points as the gain bench does and splits the error into gain, offset and noise. The split per corner, every figure above with its minimum, typical and maximum, and the plots are in the datasheet, doc/datasheet.md. The planted circuit fault `rf_string_short` (one feedback string a unit short) fails the gain row, and on a patched copy `signoff sim signoff/sense_channel.toml model --corner typical` reads a model gain error of -6.19% (from -1.01%) and an offset of 15.1 mV.

Open items are listed in `signoff/pending`, which CI prints.

### Layout of the core

![sense_amp_core layout](doc/img/sense_amp_core_layout.png)

The core is 148.6 um x 216.6 um. From the bottom: the lifts and the quad PMOS, each split into two halves in four signal wells set as a cross quad with their own ties and p+ rings, the quad NMOS as one common-centroid array (ABBA over BAAB, a dummy at each end), the shift diodes and mirrors interdigitated per side with the sides mirrored, the vdd-well PMOS, the rppd cascode-bias resistors with dummies, and the two output cmim over the top rows. sump and sumn enter at the bottom edge and outp and outn leave at the top. `make layout-png` redraws the picture.

## Gain-select logic

A second gain of 4.5 V/V (full scale +-177.8 mV) for high-power transmit modes is being added. Its circuits are not built yet, but the logic that will switch it is: `rtl/sense_gain_ctrl.sv`, one synthesisable SystemVerilog module in the 1.2 V domain, delivered as RTL for the radio's own digital flow.

| Port | Direction | Function |
|---|---|---|
| clk | input | housekeeping clock, 20 MHz |
| rst_n | input | asynchronous reset, active low |
| gain_low_req | input | asynchronous request, 1 for 4.5 V/V |
| tap_high, tap_low | output | core input taps, registered |
| comp_low | output | low gain's Cf and output load, registered |
| gain_low | output | the gain in force |
| ready | output | high once the output has settled in the gain in force |

The request passes two flip-flops. When it differs from the gain in force, the new tap closes and ready falls on the same clock. On the next clock the old tap opens and comp_low and gain_low change with it, so only one Cf is connected during the overlap. ready rises SETTLE_CYCLES clocks after that. A request that reverses during the overlap clock opens the tap that has just closed, and one that reverses while the output settles starts a new change from the gain in force.

Reset reaches the logic through a synchroniser that asserts at once and releases on the clock. tap_high sets and ready clears at once, while tap_low, comp_low and gain_low clear on the first clock with reset held, so a reset in the low gain is make-before-break as well. After reset, ready stays low for STARTUP_CYCLES. A change requested during that count goes ahead, and ready rises when the later of the two counts ends.

| Parameter | Value | Source |
|---|---|---|
| SETTLE_CYCLES | 11 | 1.5 times the 347 ns mode change of the design review's runs (third review, NR3), in 50 ns clocks. The channel's own mode-change bench will set it once the low gain is built. |
| STARTUP_CYCLES | 400 | the specification's 20 us start-up limit, above 1.5 times the late_iref start-up of about 12 us from the end of the supply ramp |

Three command benches in `signoff/sense_channel.toml` check the logic once, since no analog corner bears on it:
- `logic`: a self-checking testbench (`benches/logic.sv`, Icarus) compares every output cycle by cycle with a reference model of the sequence written in the bench, over every request order, reversals at every clock of a change, requests during the start-up count and reset in every state. It prints `failures`.
- `logic_reset`: a reset test (`benches/logic_reset.sv`, Icarus) from power-up with the clock running and from every state, printing the number of outputs that are X or Z after reset as `unknown_outputs`.
- `flow`: `pointsense/flow.py` takes the module through the kit's stock OpenROAD flow (platform ihp-sg13g2, `flow/config.mk`) with the slow and fast corners, a 5% derate and a 50 ns clock, and prints the router's DRC violations and the setup and hold slack at each corner. The flow's own `make lvs` fails as installed and is not called.

`make logic` runs all three into build/logic. The planted faults `reset_low_tap_async` (tap_low clears at once on reset, which breaks before it makes) and `ready_without_reset` fail `logic_bench` and `logic_reset`.

## Use

The project needs `signoff`, the sign-off command installed on this machine kind, and ngspice 45, KLayout (its Python module in `$PYTHON_EXE`, for the kit's rppd and cmim PCells) and the IHP SG13G2 kit under `$PDK_ROOT`. gdstk comes from PyPI through `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make main      # installs the Python packages, draws the core, then simulates the channel at typical and prints its figures
make test      # installs the Python packages, then runs the unit tests
make layout    # writes build/gds/sense_amp_core.gds and prints the signal wells' areas
make logic     # runs the logic's testbench, its reset test and the OpenROAD flow
```

`make signoff` draws the core and runs `signoff run` on every configuration in `signoff/`, as CI does after the tests. signoff builds nothing, so `make layout` must run before it. `make crossings` runs the crossings configuration outside CI and rewrites doc/crossings.md. `make datasheet` redraws the datasheet's plots in doc/img and rewrites its marked tables, from a finished signoff run and the 300-sample offset run of `make crossings`; those PNGs and tables are generated files. `make layout-png` redraws the picture of the core, and `make tables` regenerates the gm/ID tables in `tables/` from the kit with ngspice. One bench at one corner runs with `signoff sim signoff/sense_channel.toml BENCH --corner typical`.

The specification asks for an own script that measures rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules. signoff's DRC runs the kit's deck with those rules (LU.b, M1.e, M1.f, the Metal2 to 5 and TopMetal2 spacing), and the project writes no check that signoff makes, so no such script is written. The item stays on the pending list with that reason.

### CI time

CI's cost is counted in wall time and in CPU time (user plus system of `time bash .ci/run`), because a later machine may have only two cores. `.ci/run` prints both for each of its steps. The run below is `.ci/run` on a clean clone of commit 573037d, with an empty HOME, on an 8-core machine. This commit carries the same circuits, benches and configurations, and differs from it only in its documents.

| Step of .ci/run | Wall | CPU (user + sys) |
|---|---|---|
| make test (235 tests) | 9 s | 0.1 min |
| make layout | 4 s | 0.1 min |
| signoff run signoff/sense_amp_core.toml (DRC, LVS, extraction, 16 core gain runs, layout fault) | 34 s | 2.0 min |
| signoff run signoff/sense_channel.toml (29 rows in 652 s, four faults in 50 s) | 702 s | 78.4 min |
| whole .ci/run, with the apt step | 752 s (12.5 min) | 80.6 min |

The logic's three benches took 58 s of CPU in that run (the flow 57.6 s, printed by the flow bench as flow_cpu_s, and the RTL bench and reset test about a second), so CI without the logic took about 79.6 CPU minutes. The last CI run before the benches' cost was cut took 222 CPU minutes and 31.5 minutes on 8 cores, on a machine where every run cost more: the old step deck took 93 s a run there and 57 s here. Scaled by the per-run ratios that the design note "Bench cost" measured on one machine, the same benches come to about 130 CPU minutes on that run's scale.

### Bench times

One ngspice run of each bench at the typical corner on the extracted core, on one thread. The extracted core holds one device per finger (615 in all), so every run is several times slower than on the schematic. Each run parses the extracted netlist (about 1.4 s) and solves a cold operating point for every analysis (1.5 to 3.5 s), and these two costs set most benches' time. The gain, offset and headroom benches step their points with DC sweeps, which start every point from its neighbour's solution, and the gain bench takes all its end points in one sweep. The three model benches run the network deck and then the core deck in one ngspice session (`benches/model_network.sp`, `benches/model_core.sp`), and the model bench also the gain and noise decks of the whole channel. The rows for gain, step, track, start-up, quiescent and the model benches are from the design note "Bench cost", taken with `signoff sim` at typical on a shared machine. The other benches are unchanged, and their rows are the earlier single-run times.

| Bench | Runs in CI | One run |
|---|---|---|
| gain (rows gain and gain_mismatch) | 90 | 3.6 to 4.5 s |
| loop | 20 | 56 s |
| step | 20 | 15 s |
| offset (rows offset and offset_corners) | 180 | 6.3 s |
| noise | 5 | 2.9 s |
| supply | 5 | 6.6 s |
| headroom | 10 | 11 s |
| startup, 1 us ramp | 10 | 5.7 s |
| startup, 1 ms ramp | 10 | 43 s |
| startup, late iref or vcmref | 20 | 6.8 to 7.6 s |
| quiescent | 20 | 5.3 to 6.5 s |
| track | 21 | 8.2 s |
| psrr | 30 | 6.3 s |
| model (block runs, model, whole-channel gain and noise) | 25 | 24 to 29 s |
| model_offset | 150 | 4.0 to 6.1 s |
| thd | 5 | 8 to 11 s |
| core_gain (core configuration) | 16 | 5.1 s |
| DRC of the core (kit deck, one thread) | 1 | 8 to 10 s |
| LVS of the core (Magic and Netgen) | 1 | 2 to 3 s |
| extraction of the core (capacitance) | 1 | 2 to 3 s |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE of the four cells and the top level |
| `layout/` | the core's gdstk script (`sense_amp_core.py`) and its picture script (`render.py`) |
| `crossings/` | the crossings configuration, its run script, the Cf variant writer and the generator of doc/crossings.md |
| `benches/` | ngspice decks, one per bench, the model's block decks (`model_network.sp`, `model_core.sp`), the logic's testbench and reset test (`logic.sv`, `logic_reset.sv`), the bench sense network (`fixture.spice`) and the core schematic copy with its drawn wells (`sense_amp_core_wells.spice`) |
| `pointsense/` | measurement code (`measure.py`, `post.py`, `wrdata.py`), the channel model (`model.py`) and its bench (`model_bench.py`), the logic's bench runner (`logic.py`) and flow script (`flow.py`), the gm/ID table generator (`gmid.py`) and the datasheet's plots and tables (`plots.py`, `datasheet.py`) |
| `rtl/` | the gain-select logic (`sense_gain_ctrl.sv`) |
| `flow/` | the logic's OpenROAD flow configuration, constraints and timing script |
| `tables/` | gm/ID tables, generated by `pointsense/gmid.py` |
| `signoff/` | the channel's sign-off configuration, the core's own configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, design notes, the crossings record, the picture of the core and the datasheet's plots |
