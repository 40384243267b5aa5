# pointsense-amp

A fully differential current-sense channel on IHP SG13G2 (sg13_hv devices). It senses the low-side shunt in a power amplifier's ground return and drives the housekeeping ADC at a 1.5 V output common mode, with a closed-loop gain of 10 V/V held within 2% from 3.0 to 3.6 V and from -40 to 105 C. Full scale is +-80 mV at the sense pins, or 1.6 Vpp differential at the outputs.

The amplifier core is a self-biased cross-coupled class-AB stage after Chen and Chang ("Self-biased cross-coupled low-cost fully-differential CMOS operational amplifier", Electronics Letters 41(9), 2005, section "Proposed circuit"). PMOS source followers lift the summing nodes (about 0.14 V) into the quad's range, NMOS diodes shift them once more, and the quad's branch currents are mirrored with a current gain of about 6 into self-biased cascode outputs. Lift, shift and quad run at L = 1 um for gm/ID. The output is the core's only high-impedance node, so the loop is compensated by its load: 12.6 pF of MIM capacitance from each output to vss, drawn over the core, sets the dominant pole. It does not lean on the ADC, whose sampling capacitor is connected only while it tracks, so the loop holds its margin with anywhere from 0 to 5 pF on each output. The crossover is 8.2 to 11.9 MHz with the ADC's 5 pF and up to 16 MHz with none. There is no Miller capacitor and no cascode bias line.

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
| `sense_amp_core` | lift followers, shift diodes, cross-coupled quad, push mirrors (K = 6) with split-diode cascode bias, flipped-follower pull mirrors (K = 5.25), fixed push and cmc-steered pull at the outputs, two 6.3 pF cmim plates from each output to vss that compensate the loop; drawn by `layout/sense_amp_core.py` |
| `sense_cmfb` | two 2 Mohm rhigh sense resistors with cmim bypass, one PMOS pair with current subtraction into cmc |
| `sense_bias` | stacked NMOS cascode mirror from iref to ibcore and ibcmfb |
| `sense_channel` | the four cells wired together (benches include it) |

| Port | Direction | Range |
|---|---|---|
| sensep, sensen | input | +-80 mV differential, common mode -50 to +100 mV |
| outp, outn | output | 1.5 V +- 0.4 V each, 5 pF each (stable from 0 to 5 pF, settling within 1 us up to 10 pF) |
| vcmref | input | 1.5 V, gate only |
| iref | input | 10 uA sunk by the channel |
| vdd, vss | supply | 3.0 to 3.6 V |

## Results

The channel's figures are from the run of `signoff run signoff/sense_channel.toml` in `.ci/run` on a clean clone of commit f5855ac, whose circuits, benches and configurations this commit carries unchanged. The core in that run is extracted from its layout (capacitance only), and the gain network, CMFB and bias are their schematics with estimated wire loads; signoff labels such a mixed run "on the schematic" because not every block is drawn. The specification holds the offset, noise and supply current on the schematic, so those three rows are also given from `signoff sim signoff/sense_channel.toml offset noise supply --schematic`, with the whole core as its schematic. The typical column covers the typical corner at the supply and temperature points of each row, and the last column is the worst over the typical, slow, fast, sf and fs corners.

| Row | Limit | Netlist | Typical corner | Worst corner |
|---|---|---|---|---|
| Closed-loop gain, end points of +-80 mV at -50, 0 and +100 mV common mode | 9.8 to 10.2 V/V | extracted core | 9.879 to 9.915 | 9.866 (sf, 105 C, 3.0 V) |
| Differential phase margin, 5 pF per output | >= 55 deg | extracted core | 70.0 to 73.4 | 68.0 (fast, -40 C, 3.6 V) |
| Common-mode phase margin, 5 pF per output | >= 55 deg | extracted core | 71.4 to 77.1 | 66.1 (sf, 105 C, 3.0 V) |
| 1 V step settling to 0.1%, 5 pF per output | <= 1000 ns | extracted core | 244 to 264 | 330 (slow, 105 C, 3.0 V) |
| Input offset, abs mean + 3 sigma, 30 samples | <= 6 mV | schematic | 3.40 | 3.45 (fast, project row) |
| Input offset, as above | <= 6 mV | extracted core | 2.20 | 2.23 (fs, project row) |
| Input noise, 1 kHz to 1 MHz, 105 C | <= 60 uVrms | schematic / extracted core | 25.0 / 24.9 | 26.0 / 25.9 (slow) |
| Supply current, 3.3 V, 27 C | <= 1.2 mA | schematic / extracted core | 0.947 / 0.946 | 0.959 / 0.959 (fast) |
| Headroom beyond the common-mode range, 3.0 V | >= 50 mV | extracted core | >= 250 (sweep reach) | >= 250 (sweep reach) |
| Start-up after the supply ramp (1 us and 1 ms) | <= 20 us | extracted core | 0 to 1.78 | 2.30 (slow, -40 C, 1 us ramp) |
| Staircase error, typical (function_typical) | <= 2% of full scale | extracted core | 1.01 | typical only |
| Staircase error (function) | <= 2% of full scale | extracted core | 0.85 to 1.21 | 1.34 (sf, 105 C, 3.0 V) |
| Output common-mode error | <= 50 mV | extracted core | 1.4 to 17.9 | 26.7 (sf, 105 C, 3.0 V) |
| Supply rejection at 1 MHz, mean - 3 sigma (stretch) | >= 50 dB | extracted core | 74.5 | typical only |
| Model gain error against the transistors, each corner at its own supply and temperature | <= 0.2 pp | model beside extracted core | 4.3e-5 | 4.5e-5 (fs) |
| THD at 1.6 Vpp, 10 kHz, on the model (stretch) | <= -60 dB | model | -106.3 | -101.4 (fast) |

The project's own rows sit beside them in the same configuration and run:

| Row | Limit | Netlist | Worst |
|---|---|---|---|
| gain_mismatch: gain, mean - 3 sigma of 30 samples at sf and fast, 105 C, 3.0 V | 9.8 to 10.2 V/V | extracted core | 9.846 (sf) |
| offset_corners: offset, 30 samples at every corner | <= 6 mV | extracted core | 2.23 mV (fs) |
| quiescent_common_mode: idle supply current at -50 and +100 mV input common mode against 0 mV | <= 10% | extracted core | 0.96% (slow, -40 C, 3.0 V) |
| late_iref: start-up, iref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 2.29 us (slow, -40 C) |
| late_vcmref: start-up, vcmref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 1.54 us (slow, -40 C) |
| model_agreement_ends: model gain error against the transistors at 3.0 and 3.6 V, -40 and 105 C | <= 0.2 pp | model beside extracted core | 2.1e-4 pp (typical, -40 C, 3.0 V) |
| model_offset: offset from the model, 30 samples at every corner | <= 6 mV | model | 2.51 mV (slow) |
| phase_margin_no_load: differential margin with the ADC's loads removed, every corner at -40 C, 3.6 V | >= 55 deg | extracted core | 61.4 (fast) |
| cm_phase_margin_no_load: common-mode margin with the ADC's loads removed, every corner at 105 C, 3.0 V | >= 55 deg | extracted core | 68.5 (sf) |
| settling_heavy_load: 1 V step to 0.1% with 10 pF per output, every corner at 105 C, 3.0 V | <= 1000 ns | extracted core | 351 ns (slow) |

The ADC connects its sampling capacitor only while it tracks, so the last three rows hold the loop with no load and the step with twice the ADC's load. A first run over every point of every corner showed where each is worst (design note "Margin without the ADC's load"), and CI runs those points. The extracted offset moved from 2.00 to 2.20 mV at typical when the output cmim doubled, although the offset is a DC figure. ngspice takes each instance's mismatch from one fixed-seed sequence in netlist order, and the extracted netlist interleaves the four plates with the finger devices, so most devices now get other draws and the 30 samples are another set. On the schematic, whose plates come last in the core, the offset reads 3.40 mV as before.

The offset is lower on the extracted core because the kit draws its fixed width and length mismatch once per device instance, and the extracted netlist has one instance per finger (design note "Offset lower on the extracted core than on the schematic"). The kit's extraction holds no n-well capacitance, so the four signal wells are missing from the extracted core; loop runs on a schematic copy of the core with the drawn wells show 0.33 degrees less margin with the ADC's load and 0.44 degrees less with none (design note "Signal-well capacitance missing from the extracted core"), and the gap stays on the pending list.

The core's own configuration, `signoff run signoff/sense_amp_core.toml`, ends `SIGNOFF PASS`: zero DRC errors in the kit's deck, an LVS match with its schematic (45 instances, 8 ports), and an open-loop differential gain of at least 800 with the gain network, CMFB, bias and 5 pF as loads (831 at sf, 105 C, 3.0 V, the lowest of typical, slow, fast and sf at 3.0 and 3.6 V and -40 and 105 C). Its planted layout fault (the split wells tied to the drains) is caught by LVS. The crossings of process, passives, supply and temperature that the corners leave out, Cf at +-10% and a 300-sample offset run are recorded in doc/crossings.md (`make crossings`, outside CI).

The channel model (`pointsense/model.py`) is built at every corner from block runs of the core, with its CMFB and bias, and of the gain network. It solves the loop at the end points as the gain bench does and splits the error into gain, offset and noise. The split per corner, every figure above with its minimum, typical and maximum, and the plots are in the datasheet, doc/datasheet.md. The planted circuit fault `rf_string_short` (one feedback string a unit short) fails the gain row, and on a patched copy `signoff sim signoff/sense_channel.toml model --corner typical` reads a model gain error of -6.19% (from -1.01%) and an offset of 15.1 mV.

Open items are listed in `signoff/pending`, which CI prints.

### Layout of the core

![sense_amp_core layout](doc/img/sense_amp_core_layout.png)

The core is 148.6 um x 216.6 um. From the bottom: the lifts and the quad PMOS, each split into two halves in four signal wells set as a cross quad with their own ties and p+ rings, the quad NMOS as one common-centroid array (ABBA over BAAB, a dummy at each end), the shift diodes and mirrors interdigitated per side with the sides mirrored, the vdd-well PMOS, the rppd cascode-bias resistors with dummies, and the four output cmim plates, two per output, over the upper half with the sides mirrored. sump and sumn enter at the bottom edge and outp and outn leave at the top. `make layout-png` redraws the picture.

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
- `logic`: a self-checking testbench (`benches/logic.sv`, Icarus) compares every output cycle by cycle with a reference model of the sequence written in the bench, which takes SETTLE_CYCLES and STARTUP_CYCLES from the module's instance, over every request order, reversals at every clock of a change, requests during the start-up count and reset in every state. It prints `failures`.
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

CI's cost is counted in wall time and in CPU time (user plus system), because a later machine may have only two cores. A `.ci/run` on a clean clone of commit f5855ac, with an empty HOME on an 8-core machine, took 17.2 minutes and 111.4 CPU minutes, and one on 1702d1f, whose figures are identical, took 12.0 minutes and 85.0 CPU minutes on a less loaded machine. The design note "Bench cost" gives the time of each step and of each bench.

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
