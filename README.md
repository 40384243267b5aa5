# pointsense-amp

A fully differential current-sense channel on IHP SG13G2 (sg13_hv devices). It senses the low-side shunt in a power amplifier's ground return and drives the housekeeping ADC at a 1.5 V output common mode, with a closed-loop gain of 10 V/V held within 2% from 3.0 to 3.6 V and from -40 to 105 C. Full scale is +-80 mV at the sense pins, or 1.6 Vpp differential at the outputs. A second gain of 4.5 V/V (full scale +-177.8 mV, the same 1.6 Vpp at the outputs) serves high-power transmit modes, selected by the gain-select logic `rtl/sense_gain_ctrl.sv` in the radio's 1.2 V domain. After reset the gain is 10 V/V.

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
| `sense_gain_network` | identical 10 kohm rppd units (2 um wide), Rin one unit, Rf ten units, a dummy at each string end, a 340 fF cmim across each Rf; the first node of each Rf string brought out as the low gain's tap, with its own 610 fF cmim to the opposite output |
| `sense_gain_select` | hv NMOS switches next to the core's inputs: two tap switches per side (16/0.45 um, at most 151 ohm), two Cf switches per side, and a ground switch for each Cf plate of the gain not in force |
| `sense_amp_core` | lift followers, shift diodes, cross-coupled quad, push mirrors (K = 6) with split-diode cascode bias, flipped-follower pull mirrors (K = 5.25), fixed push and cmc-steered pull at the outputs, two 6.3 pF cmim plates from each output to vss that compensate the loop; drawn by `layout/sense_amp_core.py` |
| `sense_cmfb` | two 2 Mohm rhigh sense resistors with cmim bypass, one PMOS pair with current subtraction into cmc |
| `sense_gain_load` | the low gain's output load: two 70 x 70 um cmim plates (14.7 pF) per output, switched to vss by an 80 um hv NMOS, and a transmission gate that ties each plate to its output in the high gain |
| `sense_bias` | stacked NMOS cascode mirror from iref to ibcore and ibcmfb |
| `sense_level_shift` | one 1.2 V to vdd level shifter, true and complement out, no static current (cross-coupled PMOS latch, hv NMOS pull-downs, an input inverter on vddd) |
| `sense_channel` | the cells wired together with three level shifters, one per control (benches include it) |

| Port | Direction | Range |
|---|---|---|
| sensep, sensen | input | +-80 mV differential, common mode -50 to +100 mV |
| outp, outn | output | 1.5 V +- 0.4 V each, 5 pF each (stable from 0 to 5 pF, settling within 1 us up to 10 pF) |
| vcmref | input | 1.5 V, gate only |
| iref | input | 10 uA sunk by the channel |
| tap_high, tap_low, comp_low | input | the gain-select logic's controls, vddd levels |
| vddd | supply | logic supply, 1.08 to 1.32 V |
| vdd, vss | supply | 3.0 to 3.6 V |

## Results

The channel's figures are from the run of `signoff run signoff/sense_channel.toml` on a clean clone of commit 56b12e3, whose circuits, benches and channel configuration this commit carries unchanged. The core in that run is extracted from its layout (capacitance only), and the other leaf cells are their schematics with estimated wire loads; signoff labels such a mixed run "on the schematic" because not every block is drawn. The specification holds the offset, noise and supply current on the schematic, so those three rows are also given from `signoff sim signoff/sense_channel.toml offset noise supply --schematic`, with the whole core as its schematic. The typical column covers the typical corner at the supply and temperature points of each row, and the last column is the worst over the typical, slow, fast, sf and fs corners.

| Row | Limit | Netlist | Typical corner | Worst corner |
|---|---|---|---|---|
| Closed-loop gain, end points of +-80 mV at -50, 0 and +100 mV common mode | 9.8 to 10.2 V/V | extracted core | 9.879 to 9.915 | 9.866 (sf, 105 C, 3.0 V) |
| Differential phase margin, 5 pF per output | >= 55 deg | extracted core | 69.6 to 72.5 | 67.5 (fast, -40 C, 3.6 V) |
| Common-mode phase margin, 5 pF per output | >= 55 deg | extracted core | 71.1 to 77.0 | 65.9 (sf, 105 C, 3.0 V) |
| 1 V step settling to 0.1%, 5 pF per output | <= 1000 ns | extracted core | 243 to 263 | 330 (slow, 105 C, 3.0 V) |
| Input offset, abs mean + 3 sigma, 30 samples | <= 6 mV | schematic | 3.27 | 3.32 (fast, project row) |
| Input offset, as above | <= 6 mV | extracted core | 2.14 | 2.21 (fast, project row) |
| Input noise, 1 kHz to 1 MHz, 105 C | <= 60 uVrms | schematic / extracted core | 25.1 / 25.0 | 26.2 / 26.1 (slow) |
| Supply current, 3.3 V, 27 C | <= 1.2 mA | schematic / extracted core | 0.947 / 0.946 | 0.959 / 0.959 (fast) |
| Headroom beyond the common-mode range, 3.0 V | >= 50 mV | extracted core | >= 250 (sweep reach) | >= 250 (sweep reach) |
| Start-up after the supply ramp (1 us and 1 ms) | <= 20 us | extracted core | 0 to 1.74 | 2.36 (slow, -40 C, 1 us ramp) |
| Staircase error, typical (function_typical) | <= 2% of full scale | extracted core | 1.01 | typical only |
| Staircase error (function) | <= 2% of full scale | extracted core | 0.85 to 1.21 | 1.34 (sf, 105 C, 3.0 V) |
| Output common-mode error | <= 50 mV | extracted core | 1.4 to 17.9 | 26.7 (sf, 105 C, 3.0 V) |
| Supply rejection at 1 MHz, mean - 3 sigma (stretch) | >= 50 dB | extracted core | 73.2 | typical only |
| Model gain error against the transistors, each corner at its own supply and temperature | <= 0.2 pp | model beside extracted core | 4.3e-5 | 6.6e-5 (fast) |
| THD at 1.6 Vpp, 10 kHz, on the model (stretch) | <= -60 dB | model | -106.3 | -101.4 (fast) |

The project's own rows sit beside them in the same configuration and run:

| Row | Limit | Netlist | Worst |
|---|---|---|---|
| gain_mismatch: gain, mean - 3 sigma of 30 samples at sf and fast, 105 C, 3.0 V | 9.8 to 10.2 V/V | extracted core | 9.846 (sf) |
| offset_corners: offset, 30 samples at every corner | <= 6 mV | extracted core | 2.21 mV (fast) |
| quiescent_common_mode: idle supply current at -50 and +100 mV input common mode against 0 mV | <= 10% | extracted core | 0.96% (slow, -40 C, 3.0 V) |
| late_iref: start-up, iref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 2.30 us (slow, -40 C) |
| late_vcmref: start-up, vcmref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 1.62 us (slow, -40 C) |
| model_agreement_ends: model gain error against the transistors at 3.0 and 3.6 V, -40 and 105 C | <= 0.2 pp | model beside extracted core | 2.1e-4 pp (typical, -40 C, 3.0 V) |
| model_offset: offset from the model, 30 samples at every corner | <= 6 mV | model | 3.46 mV (fast) |
| phase_margin_no_load: differential margin with the ADC's loads removed, every corner at -40 C, 3.6 V | >= 55 deg | extracted core | 61.3 (fast) |
| cm_phase_margin_no_load: common-mode margin with the ADC's loads removed, every corner at 105 C, 3.0 V | >= 55 deg | extracted core | 68.2 (sf) |
| settling_heavy_load: 1 V step to 0.1% with 10 pF per output, every corner at 105 C, 3.0 V | <= 1000 ns | extracted core | 350 ns (slow) |

The ADC connects its sampling capacitor only while it tracks, so the last three rows hold the loop with no load and the step with twice the ADC's load. A first run over every point of every corner showed where each is worst (design note "Margin without the ADC's load"), and CI runs those points. The extracted offset reads 2.14 mV at typical. It read 2.00 mV before the output cmim doubled and 2.20 mV before the second gain's cells were added, although the devices that set it did not change. ngspice takes each instance's mismatch from one fixed-seed sequence in netlist order, so added instances give most devices other draws and the 30 samples are another set. For the same reason the schematic's offset reads 3.27 mV, against 3.40 mV before the second gain, and the model's offset samples (model_offset) read up to 3.46 mV, against 2.51 mV.

The offset is lower on the extracted core because the kit draws its fixed width and length mismatch once per device instance, and the extracted netlist has one instance per finger (design note "Offset lower on the extracted core than on the schematic"). The kit's extraction holds no n-well capacitance, so the four signal wells are missing from the extracted core; loop runs on a schematic copy of the core with the drawn wells show 0.33 degrees less margin with the ADC's load and 0.44 degrees less with none (design note "Signal-well capacitance missing from the extracted core"), and the gap stays on the pending list.

The core's own configuration, `signoff run signoff/sense_amp_core.toml`, ends `SIGNOFF PASS`: zero DRC errors in the kit's deck, an LVS match with its schematic (45 instances, 8 ports), and an open-loop differential gain of at least 800 with the channel's other cells and 5 pF as loads (831 at sf, 105 C, 3.0 V, the lowest of typical, slow, fast and sf at 3.0 and 3.6 V and -40 and 105 C). Its planted layout fault (the split wells tied to the drains) is caught by LVS. The crossings of process, passives, supply and temperature that the corners leave out, Cf at +-10% and a 300-sample offset run are recorded in doc/crossings.md (`make crossings`, outside CI).

The channel model (`pointsense/model.py`) is built at every corner from block runs of the core, with its CMFB and bias, and of the gain network. It solves the loop at the end points as the gain bench does and splits the error into gain, offset and noise. The split per corner, every figure above with its minimum, typical and maximum, and the plots are in the datasheet, doc/datasheet.md. The planted circuit fault `rf_string_short` (one feedback string a unit short) fails the gain row, and on a patched copy `signoff sim signoff/sense_channel.toml model --corner typical` reads a model gain error of -6.19% (from -1.01%) and an offset of 15.1 mV.

Open items are listed in `signoff/pending`, which CI prints.

### Layout of the core

![sense_amp_core layout](doc/img/sense_amp_core_layout.png)

The core is 148.6 um x 216.6 um. From the bottom: the lifts and the quad PMOS, each split into two halves in four signal wells set as a cross quad with their own ties and p+ rings, the quad NMOS as one common-centroid array (ABBA over BAAB, a dummy at each end), the shift diodes and mirrors interdigitated per side with the sides mirrored, the vdd-well PMOS, the rppd cascode-bias resistors with dummies, and the four output cmim plates, two per output, over the upper half with the sides mirrored. sump and sumn enter at the bottom edge and outp and outn leave at the top. `make layout-png` redraws the picture.

## Second gain

In the low gain each core input moves one unit up its feedback string, so the same eleven units per side give Rin = 20 kohm and Rf = 90 kohm and the ratio is still one of identical units. A tap switch connects each core input to the tap in force. The core's inputs are gates, so the tap switches carry no DC current and their resistance costs no gain accuracy; they carry feedback current only during the one clock of a change, while ready is low and both taps are closed. Each tap has its own Cf to the opposite output, sized by the compensated-divider rule and by loop runs (20 um square, about 610 fF, against 340 fF for the high gain), and a switch at its tap end connects the Cf of the gain in force while the other plate is grounded.

Near the crossover the low gain's feedback factor is about 1.5 times the high gain's, so comp_low also switches 14.7 pF onto each output, which keeps 61 degrees on the schematic with no external load (design note "Low gain's output load and its plates"). In the high gain a transmission gate ties each switched plate to its own output, so that the plate never falls below vss. A plate held at vss through a resistor was pulled below it by a falling output and clamped by its switch's junction, which doubled the high gain's settling. The price of the transmission gate is a dip of the output common mode when the load is switched in, so the change to the low gain is the slowest, 464 ns to the 0.1% band at worst. Every plate behind an off switch has a DC path, and the loop and step benches converge at every corner, supply and temperature in both gains.

Three level shifters, one per control, turn the logic's 1.2 V signals into vdd levels. Each is a cross-coupled PMOS latch with hv NMOS pull-downs and an input inverter on vddd, draws only leakage (at most 0.7 nA) and switches within 6.7 ns at every corner with vddd at 1.08 to 1.32 V.

The low gain's rows sit beside the high gain's in `signoff/sense_channel.toml` and run on the same benches, with the gain as the bench fixture's parameter `gain_low`. The loop and step rows run at each corner's worst point, which a first run over every point found where the high gain's is (design note "Low gain's worst points"). The run is the one named under Results.

| Row | Limit | Worst |
|---|---|---|
| gain_low: end points of +-177.8 mV, every corner, 3.0 and 3.6 V, -40, 27 and 105 C | 4.41 to 4.59 V/V | 4.466 (sf, 105 C, 3.0 V) |
| phase_margin_low, 5 pF, every corner at -40 C, 3.6 V | >= 55 deg | 62.8 (fast) |
| cm_phase_margin_low, 5 pF, every corner at 105 C, 3.0 V | >= 55 deg | 62.1 (sf) |
| phase_margin_no_load_low | >= 55 deg | 59.5 (fast) |
| cm_phase_margin_no_load_low | >= 55 deg | 63.5 (sf) |
| settling_low, 5 pF, every corner at 105 C, 3.0 V | <= 1000 ns | 491 (slow) |
| settling_heavy_load_low, 10 pF | <= 1000 ns | 498 (slow) |
| headroom_low, every corner, 3.0 V, -40 and 105 C | >= 50 mV | >= 250 (sweep reach) |
| offset_low, 30 samples at typical | <= 6 mV | 2.71 |
| noise_low, every corner, 105 C | <= 60 uVrms | 36.8 (slow) |
| supply_current_low, every corner, 3.3 V, 27 C | <= 1.2 mA | 0.951 (fast) |
| model_agreement_low, every corner at its own point | <= 0.2 pp | 2.2e-5 (fs) |
| tap_switch_resistance, every corner, 3.0 and 3.6 V, -40 and 105 C | <= 250 ohm | 151 (slow, 105 C, 3.0 V) |
| tap_switch_leakage, every corner, 105 C, 3.6 V | <= 1 nA | 0.23 (fast) |
| level_shift_delay, every corner, 3.0 and 3.6 V, -40 and 105 C | <= 50 ns | 6.72 (slow, 105 C, 3.0 V) |
| mode_change and mode_change_fast_sf: error at the first sample after ready, share of the full scale in force | <= 2% | 1.17% (sf, 105 C, 3.0 V) |
| ready_margin and ready_margin_fast_sf: ready minus settling to the 0.1% band | >= 0 ns | 286 (slow, 105 C, 3.6 V) |

The mode_change bench runs sense_gain_ctrl inside the channel's transient through d_cosim (Icarus, compiled from `rtl/sense_gain_ctrl.sv` in each run), with bridges at the corner's vddd, 1 kohm of source impedance and the level shifters, switches and channel as transistors. It ramps the supply, releases reset at the end of the ramp, holds the shunt at 70 mV, requests the low gain and then the high gain, and prints for the first ready and each change the settling time, the error at the first sample after ready and ready minus settling. It also counts the clock edges that it fed the logic against the counts that the RTL declares, and fails where they differ. The largest mode-change error is the high gain's static gain error, read at the first sample after the first ready and after the change back, because each change has settled well before ready. The planted fault `settle_cycles_cut` (SETTLE_CYCLES cut to 2) fails ready_margin.

## Gain-select logic

The second gain is selected by `rtl/sense_gain_ctrl.sv`, one synthesisable SystemVerilog module in the 1.2 V domain, delivered as RTL for the radio's own digital flow.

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
| SETTLE_CYCLES | 15 | 750 ns, 1.62 times the channel's slowest mode change (464 ns to the low gain at slow, 105 C, 3.6 V) in the mode_change bench |
| STARTUP_CYCLES | 400 | the specification's 20 us start-up limit, 1.5 times the late_iref start-up of 13.3 us from the end of the supply ramp |

The design note "Mode-change timing" records the runs that set both counts.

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
make drift     # outside CI: the untrimmed offset's drift from -40 to 105 C, 30 samples, into the datasheet
```

`make signoff` draws the core and runs `signoff run` on every configuration in `signoff/`, as CI does after the tests. signoff builds nothing, so `make layout` must run before it. `make crossings` runs the crossings configuration outside CI and rewrites doc/crossings.md. `make datasheet` redraws the datasheet's plots in doc/img and rewrites its marked tables, from a finished signoff run and the 300-sample offset run of `make crossings`; those PNGs and tables are generated files. `make layout-png` redraws the picture of the core, and `make tables` regenerates the gm/ID tables in `tables/` from the kit with ngspice. One bench at one corner runs with `signoff sim signoff/sense_channel.toml BENCH --corner typical`.

The specification asks for an own script that measures rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules. signoff's DRC runs the kit's deck with those rules (LU.b, M1.e, M1.f, the Metal2 to 5 and TopMetal2 spacing), and the project writes no check that signoff makes, so no such script is written. The item stays on the pending list with that reason.

CI's cost is counted in wall time and in CPU time (user plus system), because a later machine may have only two cores. A `.ci/run` on a clean clone of commit de00eea, with an empty HOME on an 8-core machine, took 22.4 minutes and 122.6 CPU minutes, against the plan's budget of 30 minutes and 190 CPU minutes with the low gain's rows and the mode change. The design note "Bench cost" gives the time of each step and of each bench.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE of the seven leaf cells and the top level |
| `layout/` | the core's gdstk script (`sense_amp_core.py`) and its picture script (`render.py`) |
| `crossings/` | the crossings configuration, its run script, the Cf variant writer and the generator of doc/crossings.md |
| `benches/` | ngspice decks, one per bench, the model's block decks (`model_network.sp`, `model_core.sp`), the logic's testbench and reset test (`logic.sv`, `logic_reset.sv`), the mode-change bench with the logic under d_cosim (`mode_change.sp`, `timescale.v`), the switch and level-shifter block benches (`gain_select.sp`, `level_shift.sp`), the bench sense network (`fixture.spice`) and the core schematic copy with its drawn wells (`sense_amp_core_wells.spice`) |
| `pointsense/` | measurement code (`measure.py`, `post.py`, `wrdata.py`), the channel model (`model.py`) and its bench (`model_bench.py`), the logic's bench runner (`logic.py`) and flow script (`flow.py`), the figures of the mode-change and level-shifter benches (`mode_change.py`, `level_shift.py`), the offset drift of `make drift` (`drift.py`), the gm/ID table generator (`gmid.py`) and the datasheet's plots and tables (`plots.py`, `datasheet.py`) |
| `rtl/` | the gain-select logic (`sense_gain_ctrl.sv`) |
| `flow/` | the logic's OpenROAD flow configuration, constraints and timing script |
| `tables/` | gm/ID tables, generated by `pointsense/gmid.py` |
| `signoff/` | the channel's sign-off configuration, the core's own configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, design notes, the crossings record, the picture of the core and the datasheet's plots |
