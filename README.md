# pointsense-amp

A fully differential current-sense channel on IHP SG13G2 (sg13_hv devices). It senses the low-side shunt in a power amplifier's ground return and drives the housekeeping ADC at a 1.5 V output common mode, with a closed-loop gain of 10 V/V held within 2% from 3.0 to 3.6 V and from -40 to 105 C. Full scale is +-80 mV at the sense pins, or 1.6 Vpp differential at the outputs. A second gain of 4.5 V/V (full scale +-177.8 mV, the same 1.6 Vpp at the outputs) serves high-power transmit modes, selected by the gain-select logic `rtl/sense_gain_ctrl.sv` in the radio's 1.2 V domain. The same logic powers the channel down between transmissions, to at most 1 uA from vdd and the iref pin together, and up again with ready within 20 us of its request. After reset the gain is 10 V/V and the channel is powered down.

The amplifier core is a self-biased cross-coupled class-AB stage after Chen and Chang ("Self-biased cross-coupled low-cost fully-differential CMOS operational amplifier", Electronics Letters 41(9), 2005, section "Proposed circuit"). PMOS source followers lift the summing nodes (about 0.14 V) into the quad's range, NMOS diodes shift them once more, and the quad's branch currents are mirrored with a current gain of about 6 into self-biased cascode outputs. Lift, shift and quad run at L = 1 um for gm/ID. The output is the core's only high-impedance node, so the loop is compensated by its load: 12.6 pF of MIM capacitance from each output to vss, drawn over the core, and the low gain's 14.7 pF, which stays connected in both gains, set the dominant pole. It does not lean on the ADC, whose sampling capacitor is connected only while it tracks, so the loop holds its margin with anywhere from 0 to 5 pF on each output. In the high gain the crossover is 4.2 to 6.7 MHz with the ADC's 5 pF and up to 8.0 MHz with none, and in the low gain up to 13.5 MHz with none. There is no Miller capacitor and no cascode bias line.

```
              sense_gain_network           sense_gain_select         sense_amp_core
 sensep ──► Rin ─● sump, sump_lo ──────► tap switches ──► inp ──► lift, shift, quad, ─┬─► outp ──┬── 5 pF ADC
 sensen ──► Rin ─● sumn, sumn_lo ──────► Cf switches  ──► inn ──► mirrors, cascodes ─┼─► outn ──┼── 5 pF ADC
              Rf strings and Cf  ◄─────────────────────────────────── outp, outn ◄──┘          │
                                         ▲ tap_high_hv      ▲ cmc   ▲ ibcore                  ├── sense_gain_load
                                         │ tap_low_hv       │       │                          │   14.7 pF a side
                                         │ comp_low_hv      │       │                          │
 vcmref ─────────────────────────────────┼──────────► sense_cmfb ◄──┼──────── outp, outn ◄─────┘
 iref ───────────────────────────────────┼──────────► sense_bias ───┴─► ibcore, ibcmfb
                                         │                  ▲ power_on_hv, power_off_hv (core, CMFB, bias)
 tap_high, tap_low, comp_low ──► 3 x sense_level_shift      │
 power_on ─────────────────────► sense_level_shift ─────────┘
 vddd ──► sense_vddd_detect ──► force ──► every sense_level_shift (safe word while vddd is absent)
```

| Cell | Contents |
|---|---|
| `sense_gain_network` | identical 10 kohm rppd units (2 um wide), Rin one unit, Rf ten units, a dummy at each string end, a 340 fF cmim across each Rf; the first node of each Rf string brought out as the low gain's tap, with its own 610 fF cmim to the opposite output |
| `sense_gain_select` | hv NMOS switches next to the core's inputs: two tap switches per side (16/0.45 um, at most 151 ohm), two Cf switches per side, and a ground switch for each Cf plate of the gain not in force |
| `sense_amp_core` | power-down switches that hold the self-biased loop at zero current, lift followers, shift diodes, cross-coupled quad, push mirrors (K = 6) with split-diode cascode bias, flipped-follower pull mirrors (K = 5.25), fixed push and cmc-steered pull at the outputs, two 6.3 pF cmim plates from each output to vss that compensate the loop; drawn by `layout/sense_amp_core.py` |
| `sense_cmfb` | two 2 Mohm rhigh sense resistors with an undivided cmim bypass, one PMOS pair with current subtraction into cmc, tail switched off and cmc held when powered down |
| `sense_gain_load` | the low gain's output load: two 70 x 70 um cmim plates (14.7 pF) from each output to vss, connected in both gains |
| `sense_bias` | stacked NMOS cascode mirror from iref to ibcore and ibcmfb; powered down, every mirror gate at vss and the iref pin opened |
| `sense_level_shift` | one 1.2 V to vdd level shifter, true and complement out, no static current (cross-coupled PMOS latch, hv NMOS pull-downs, an input inverter on vddd), with a force input that sets its safe state |
| `sense_vddd_detect` | vdd-domain detector of the logic supply, at most 0.2 uA: an hv NMOS gated by vddd against a 200 um long PMOS pull-up, a 96 fF cmim for fast vdd ramps, two inverters to the force line |
| `sense_channel` | the cells wired together with four level shifters, one per control, and the vddd detector (benches include it) |

| Port | Direction | Range |
|---|---|---|
| sensep, sensen | input | +-80 mV differential, common mode -50 to +100 mV |
| outp, outn | output | 1.5 V +- 0.4 V each, 5 pF each (stable from 0 to 5 pF, settling within 1 us up to 10 pF) |
| vcmref | input | 1.5 V, gate only |
| iref | input | 10 uA sunk by the channel |
| tap_high, tap_low, comp_low | input | the gain-select logic's gain controls, vddd levels |
| power_on | input | the gain-select logic's power control, vddd levels, 1 powers the channel up |
| vddd | supply | logic supply, 1.08 to 1.32 V; while it is absent the channel holds its powered-down state |
| vdd, vss | supply | 3.0 to 3.6 V |

## Results

The channel's figures are from the run of `signoff run signoff/sense_channel.toml` in `.ci/run` on a clean clone of commit f06794a, which ended `SIGNOFF PASS` (66 of 66 rows, 7 of 7 faults) and whose circuits, decks and channel configuration this commit carries unchanged. Two scripts were tidied after that run with their output unchanged: the logic bench (`benches/logic.sv`), which printed the same counts and failures, and `pointsense/mode_change.py`, which printed the same figures on every mode-change run folder of that run. The core in that run is extracted from its layout (capacitance only), and the other leaf cells are their schematics with estimated wire loads; signoff labels such a mixed run "on the schematic" because not every block is drawn. The specification holds the offset, noise and supply current on the schematic, so those three rows are also given from `signoff sim signoff/sense_channel.toml offset noise supply --schematic -j 5` on the circuits of f06794a, with the whole core as its schematic. The typical column covers the typical corner at the supply and temperature points of each row, and the last column is the worst over the typical, slow, fast, sf and fs corners.

| Row | Limit | Netlist | Typical corner | Worst corner |
|---|---|---|---|---|
| Closed-loop gain, end points of +-80 mV at -50, 0 and +100 mV common mode | 9.8 to 10.2 V/V | extracted core | 9.879 to 9.915 | 9.866 (sf, 105 C, 3.0 V) |
| Differential phase margin, 5 pF per output | >= 55 deg | extracted core | 79.5 to 81.5 | 75.9 (fast, -40 C, 3.6 V) |
| Common-mode phase margin, 5 pF per output | >= 55 deg | extracted core | 73.0 to 77.6 | 68.7 (fast, 105 C, 3.0 V) |
| 1 V step settling to 0.1%, 5 pF per output | <= 1000 ns | extracted core | 275 to 322 | 405 (slow, 105 C, 3.0 V) |
| Input offset, abs mean + 3 sigma, 30 samples | <= 6 mV | schematic | 3.27 | 3.32 (fast, project row) |
| Input offset, as above | <= 6 mV | extracted core | 2.79 | 2.83 (fast, project row) |
| Input noise, 1 kHz to 1 MHz, 105 C | <= 60 uVrms | schematic / extracted core | 25.1 / 25.0 | 26.2 / 26.1 (slow) |
| Supply current, 3.3 V, 27 C | <= 1.2 mA | schematic / extracted core | 0.946 / 0.946 | 0.959 / 0.959 (fast) |
| Headroom beyond the common-mode range, 3.0 V | >= 50 mV | extracted core | >= 250 (sweep reach) | >= 250 (sweep reach) |
| Start-up after the supply ramp (1 us and 1 ms) | <= 20 us | extracted core | 0 to 1.73 | 2.06 (slow, -40 C, 1 us ramp) |
| Staircase error, typical (function_typical) | <= 2% of full scale | extracted core | 1.01 | typical only |
| Staircase error (function) | <= 2% of full scale | extracted core | 0.85 to 1.21 | 1.34 (sf, 105 C, 3.0 V) |
| Output common-mode error | <= 50 mV | extracted core | 1.4 to 17.9 | 26.7 (sf, 105 C, 3.0 V) |
| Supply rejection at 1 MHz, mean - 3 sigma (stretch) | >= 50 dB | extracted core | 73.0 | typical only |
| Model gain error against the transistors, each corner at its own supply and temperature | <= 0.2 pp | model beside extracted core | 4.5e-5 | 4.7e-5 (fs) |
| THD at 1.6 Vpp, 10 kHz, on the model (stretch) | <= -60 dB | model | -106.3 | -101.4 (fast) |

The project's own rows sit beside them in the same configuration and run:

| Row | Limit | Netlist | Worst |
|---|---|---|---|
| gain_mismatch: gain, mean - 3 sigma of 30 samples at sf and fast, 105 C, 3.0 V | 9.8 to 10.2 V/V | extracted core | 9.846 (sf) |
| offset_corners: offset, 30 samples at every corner | <= 6 mV | extracted core | 2.83 mV (fast) |
| quiescent_common_mode: idle supply current at -50 and +100 mV input common mode against 0 mV | <= 10% | extracted core | 0.96% (slow, -40 C, 3.0 V) |
| late_iref: start-up, iref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 2.05 us (slow, -40 C) |
| late_vcmref: start-up, vcmref 10 us after a 1 us supply ramp | <= 20 us | extracted core | 1.38 us (fs, -40 C) |
| model_agreement_ends: model gain error against the transistors at 3.0 and 3.6 V, -40 and 105 C | <= 0.2 pp | model beside extracted core | 2.2e-4 pp (typical, -40 C, 3.0 V) |
| model_offset: offset from the model, 30 samples at every corner | <= 6 mV | model | 3.02 mV (fs) |
| phase_margin_no_load: differential margin with the ADC's loads removed, every corner at -40 C, 3.6 V | >= 55 deg | extracted core | 73.5 (fast) |
| cm_phase_margin_no_load: common-mode margin with the ADC's loads removed, every corner at 105 C, 3.0 V | >= 55 deg | extracted core | 69.5 (fast) |
| settling_heavy_load: 1 V step to 0.1% with 10 pF per output, every corner at 105 C, 3.0 V | <= 1000 ns | extracted core | 434 ns (slow) |

The ADC connects its sampling capacitor only while it tracks, so the last three rows hold the loop with no load and the step with twice the ADC's load. A first run over every point of every corner showed where each is worst (design note "Margin without the ADC's load"), and CI runs those points. The extracted offset reads 2.79 mV at typical. It read 2.14 mV before the core's power-down switches were added, 2.00 mV before the output cmim doubled and 2.20 mV before the second gain's cells were added, although the devices that set it did not change. ngspice takes each instance's mismatch from one fixed-seed sequence in netlist order, so added instances give most devices other draws and the 30 samples are another set. For the same reason the schematic's offset reads 3.27 mV, against 3.40 mV before the second gain, and the model's offset samples (model_offset) read up to 3.46 mV, against 2.51 mV.

The offset is lower on the extracted core because the kit draws its fixed width and length mismatch once per device instance, and the extracted netlist has one instance per finger (design note "Offset lower on the extracted core than on the schematic"). The kit's extraction holds no n-well capacitance, so the four signal wells are missing from the extracted core; loop runs on a schematic copy of the core with the drawn wells show 0.18 degrees less margin with the ADC's load and 0.21 degrees less with none (design note "Signal-well capacitance missing from the extracted core"), and the gap stays on the pending list.

The core's own configuration, `signoff run signoff/sense_amp_core.toml`, ends `SIGNOFF PASS`: zero DRC errors in the kit's deck, an LVS match with its schematic (52 instances, 10 ports), and an open-loop differential gain of at least 800 with the channel's other cells and 5 pF as loads (831 at sf, 105 C, 3.0 V, the lowest of typical, slow, fast and sf at 3.0 and 3.6 V and -40 and 105 C). Its planted layout fault (the split wells tied to the drains) is caught by LVS. The crossings of process, passives, supply and temperature that the corners leave out, Cf at +-10% and a 300-sample offset run are recorded in doc/crossings.md (`make crossings`, outside CI).

The channel model (`pointsense/model.py`) is built at every corner from block runs of the core, with its CMFB and bias, and of the gain network. It solves the loop at the end points as the gain bench does and splits the error into gain, offset and noise. The split per corner, every figure above with its minimum, typical and maximum, and the plots are in the datasheet, doc/datasheet.md. The planted circuit fault `rf_string_short` (one feedback string a unit short) fails the gain row, and on a patched copy `signoff sim signoff/sense_channel.toml model --corner typical` reads a model gain error of -6.19% (from -1.01%) and an offset of 15.1 mV.

Open items are listed in `signoff/pending`, which CI prints.

### Layout of the core

![sense_amp_core layout](doc/img/sense_amp_core_layout.png)

The core is 148.6 um x 218.4 um. From the bottom: the lifts and the quad PMOS, each split into two halves in four signal wells set as a cross quad with their own ties and p+ rings, the quad NMOS as one common-centroid array (ABBA over BAAB, a dummy at each end), the shift diodes and mirrors interdigitated per side with the sides mirrored, the power-down switches in the centre of the NMOS and PMOS mirror rows with side B mirrored, the vdd-well PMOS, the rppd cascode-bias resistors with dummies, and the four output cmim plates, two per output, over the upper half with the sides mirrored. sump and sumn enter at the bottom edge, and outp, outn, cmc, ibcore, power_on_hv and power_off_hv leave at the top. `make layout-png` redraws the picture.

## Second gain

In the low gain each core input moves one unit up its feedback string, so the same eleven units per side give Rin = 20 kohm and Rf = 90 kohm and the ratio is still one of identical units. A tap switch connects each core input to the tap in force. The core's inputs are gates, so the tap switches carry no DC current and their resistance costs no gain accuracy; they carry feedback current only during the one clock of a change, while ready is low and both taps are closed. Each tap has its own Cf to the opposite output, sized by the compensated-divider rule and by loop runs (20 um square, about 610 fF, against 340 fF for the high gain), and a switch at its tap end connects the Cf of the gain in force while the other plate is grounded.

Near the crossover the low gain's feedback factor is about 1.5 times the high gain's, so each output carries 14.7 pF of cmim in `sense_gain_load` on top of the core's 12.6 pF, which keeps 59 degrees in the low gain with no external load (design note "Low gain's output load and its plates"). The plates stay connected to vss in both gains, and comp_low switches only the feedback capacitors. A switched load, pulled to vss as the gain changed, dropped the output common mode from 1.49 to 0.83 V within a few nanoseconds, and it stayed outside 50 mV of vcmref for 1.7 us, after ready had risen (design note "Output common mode at a gain change"). With the load in both gains a change moves no output charge, and the common mode stays within 27 mV of vcmref through every change. The high gain pays in bandwidth and slew (its step settles in about 405 ns in place of 330 ns), and its differential margin rises.

Four level shifters, one per control (the fourth for power_on), turn the logic's 1.2 V signals into vdd levels. Each is a cross-coupled PMOS latch with hv NMOS pull-downs and an input inverter on vddd, draws only leakage (at most 0.8 nA) and switches within 6.8 ns at every corner with vddd at 1.08 to 1.32 V.

The low gain's rows sit beside the high gain's in `signoff/sense_channel.toml` and run on the same benches, with the gain as the bench fixture's parameter `gain_low`. The loop and step rows run at each corner's worst point, which a first run over every point found where the high gain's is (design note "Low gain's worst points"). The run is the one named under Results.

| Row | Limit | Worst |
|---|---|---|
| gain_low: end points of +-177.8 mV, every corner, 3.0 and 3.6 V, -40, 27 and 105 C | 4.41 to 4.59 V/V | 4.466 (sf, 105 C, 3.0 V) |
| phase_margin_low, 5 pF, every corner at -40 C, 3.6 V | >= 55 deg | 62.4 (fast) |
| cm_phase_margin_low, 5 pF, every corner at 105 C, 3.0 V | >= 55 deg | 69.2 (fast) |
| phase_margin_no_load_low | >= 55 deg | 59.0 (fast) |
| cm_phase_margin_no_load_low | >= 55 deg | 70.1 (fast) |
| settling_low, 5 pF, every corner at 105 C, 3.0 V | <= 1000 ns | 491 (slow) |
| settling_heavy_load_low, 10 pF | <= 1000 ns | 498 (slow) |
| headroom_low, every corner, 3.0 V, -40 and 105 C | >= 50 mV | >= 250 (sweep reach) |
| offset_low, 30 samples at typical | <= 6 mV | 3.24 |
| noise_low, every corner, 105 C | <= 60 uVrms | 36.8 (slow) |
| supply_current_low, every corner, 3.3 V, 27 C | <= 1.2 mA | 0.951 (fast) |
| model_agreement_low, every corner at its own point | <= 0.2 pp | 2.3e-5 (fs) |
| tap_switch_resistance, every corner, 3.0 and 3.6 V, -40 and 105 C | <= 250 ohm | 151 (slow, 105 C, 3.0 V) |
| tap_switch_leakage, every corner, 105 C, 3.6 V | <= 1 nA | 0.23 (fast) |
| level_shift_delay, every corner, 3.0 and 3.6 V, -40 and 105 C | <= 50 ns | 6.75 (slow, 105 C, 3.0 V) |
| mode_change and mode_change_fast_sf: largest error at a clock edge with ready high after each gain change, share of the full scale in force, every corner at 105 C, 3.0 V | <= 2% | 1.17% (sf) |
| ready_margin and ready_margin_fast_sf: ready minus the later of the 0.1% band and the common mode's 50 mV, the same runs | >= 0 ns | 230 (slow) |
| mode_change_common_mode: largest common-mode offset from vcmref at a clock edge with ready high, the same runs | <= 50 mV | 26.7 (sf) |
| ready_margin_supply: ready margin over the supply record (vdd 25 us late, a change to 4.5 V/V, a 5 us dip to 2.0 V), slow, -40 C, 3.0 V | >= 0 ns | 251 (the change to 4.5 V/V) |
| mode_change_supply and mode_change_common_mode_supply: error and common mode at every clock edge with ready high, the same record | <= 2%, <= 50 mV | 0.74%, 7.1 mV |

The mode_change bench runs sense_gain_ctrl inside the channel's transient through d_cosim (Icarus, compiled from `rtl/sense_gain_ctrl.sv` in each run), with bridges at the corner's vddd, 1 kohm of source impedance and the level shifters, switches and channel as transistors. It ramps the supply, releases reset at the end of the ramp with the channel powered down, holds the shunt at 70 mV, raises enable_req, requests the low gain and then the high gain. For the wake and each change it prints the settling time, which is the later of the differential output's entry into the 0.1% band and the output common mode's entry into 50 mV of vcmref, the largest error and the largest common-mode offset at any rising clock edge while ready is high, and ready minus settling. It counts the clock edges that it fed the logic after each event against the counts that the logic was compiled with, and fails where they differ. The bench runs three kinds of record:
- The gain-change rows (mode_change, ready_margin, their fast_sf rows and mode_change_common_mode) judge the changes alone, so their runs compile the RTL with STARTUP_CYCLES = 80 (`iverilog -P`, the bench parameter startup_cycles) and raise enable_req right after the reset release. Each corner runs at 105 C and 3.0 V, its slowest change in a first run over every point (design note "Mode-change timing").
- The late-iref rows keep the RTL's own count and hold iref at zero until 10 us after power_on (parameter iref_delay).
- The supply record (parameter supply_case) keeps the RTL's own count. vddd and the logic come up first, vdd arrives 25 us after enable_req, the channel wakes and changes to the low gain, and vdd then dips to 2.0 V for 5 us with 1 us edges, so that a second wake follows. supply_good comes from a bench source through 1 kohm that rises and falls where vdd passes 3.0 V. CI runs it at slow, -40 C, 3.0 V, the least margin of a first run at every corner.

The planted fault `settle_cycles_cut` (SETTLE_CYCLES cut from 13 to 2) fails ready_margin_fast_sf, and `core_source_on_in_power_down` (the hold on the core's PMOS source gates turned into an NMOS to vss, which turns the source fully on when powered down) fails supply_current_off.

## Power-down

The channel is needed only while the power amplifier transmits, so the radio powers it down in between through sense_gain_ctrl's `enable_req`, which drives the channel's pin `power_on` through a fourth level shifter. Powered down, `sense_bias` holds every mirror gate at vss and opens the iref pin through a PMOS switch, so the radio's reference source delivers nothing; switches on the core's own nodes (lift and shift current sources, push mirror gates, cascode bias diodes) hold its self-biased loop at zero current, since such a loop can keep a state of its own with its bias gone; and the CMFB's tail stops with cmc held where the pull is off. The outputs then settle through the gain network to the opposite sense pins (outp to sensen, outn to sensep), so each sits at one sense pin's level, down to about -139 mV in the low gain at -50 mV input common mode and full scale, and the differential output is minus the shunt voltage.

`sense_vddd_detect` keeps the channel powered down while the 1.2 V logic supply is absent, which on a radio often comes up after the 3.3 V rail. It senses vddd with an hv NMOS against a 200 um long PMOS pull-up whose gate sits on vddd, and two inverters drive a force line that turns each level shifter's latch to its safe state (powered down, high tap closed, low tap and comp_low open) through an NMOS on one latch node. A 96 fF cmim lifts the sense node with a fast vdd ramp (design note "vddd detector").

Between the detector's threshold (0.33 to 0.63 V over the corners) and about 0.8 V a level shifter keeps its last word whatever its input, so the radio's power-on reset must hold rst_n low whenever vddd is below 0.9 V. The logic's reset word is the safe word, and every shifter follows its input down to 0.9 V or lower at every corner (row shift_follow_vddd), so the shifters take the safe word while vddd falls. The vddd_detect bench also sags vddd to 0.75 V with the reset word from 0.9 V down and counts the shifter outputs left off their safe state (row shift_safe_after_sag). The radio's power-good of vdd reaches the logic as supply_good, so ready never rises on an absent or dipping vdd (section Gain-select logic, and the datasheet's section Power sequencing).

After reset the channel is powered down. When `enable_req` rises, `power_on` rises after the two synchroniser clocks, and ready rises STARTUP_CYCLES (390) clocks after `power_on`: 19.62 us after the request in the mode-change bench and at most 19.70 us for any request at 20 MHz. The count covers the wake with iref arriving up to 10 us after `power_on` with 50% margin (design note "Start-up count after power-down"). When `enable_req` falls, ready falls on the next clock and `power_on` one clock after that.

Project rows, from the run named under Results, every corner:

| Row | Limit | Worst |
|---|---|---|
| supply_current_off: vdd and iref pins, mean of the last 1 us of 30 us powered down, 3.6 V, -40 and 105 C | <= 1 uA | 0.092 (sf, -40 C) |
| supply_current_no_logic: the same 25 us after vdd ramps of 1 us and 1 ms with vddd at 0 V | <= 1 uA | 0.0096 (fast, 105 C, 1 ms ramp) |
| safe_state_no_logic: end of that ramp to every level shifter output held in its safe state | <= 20 us | 0 (safe by the end of the ramp at every point) |
| vddd_detect_current: the detector's vdd current with vddd absent and from 1.08 to 1.32 V | <= 0.2 uA | 0.109 (fast, -40 C) |
| wake: power_on rising after 45 us powered down, the shunt at 90% of full scale, to the start-up bench's three checks holding with the output against the gain times the shunt voltage, 3.0 and 3.6 V, -40 and 105 C, both gains | <= 20 us | 2.57 (slow, -40 C, 3.0 V, 4.5 V/V) |
| wake_ready and wake_ready_slow: enable_req to ready, iref 10 us after power_on, -40 C, 3.0 V (slow also at 3.6 V) | <= 20 us | 19.621 |
| ready_margin_late_iref and ready_margin_late_iref_slow: ready minus settling for the wake and both gain changes, the same runs | >= 0 ns | 251 (slow, 3.0 V, the change to 4.5 V/V) |
| startup_cover and startup_cover_slow: power_on to ready over the wake, counted to the later of the 0.1% band and the common mode's 50 mV, the same runs | >= 1.5 | 1.529 (slow, 3.0 V) |
| shift_follow_vddd: lowest vddd, in 25 mV steps from 1.0 V, down to which every level shifter follows both edges within 1 us, 3.0 and 3.6 V, -40 and 105 C | <= 0.9 V | 0.825 (slow, -40 C) |
| shift_safe_after_sag: shifter outputs off their safe state after vddd sags to 0.75 V with the reset word from 0.9 V down, the same points | 0 | 0 |

The powered-down current is mostly the vddd detector's (at most 0.11 uA with vddd present); the iref pin carries at most 0.2 nA. Every current is the mean over the last microsecond of a transient, never an operating point. The level shifters' force NMOS added 0.03 ns to their slowest delay (6.753 ns at slow, 105 C, 3.0 V).

## Gain-select logic

The second gain and the power-down are controlled by `rtl/sense_gain_ctrl.sv`, one synthesisable SystemVerilog module in the 1.2 V domain, delivered as RTL for the radio's own digital flow.

| Port | Direction | Function |
|---|---|---|
| clk | input | housekeeping clock, 20 MHz |
| rst_n | input | asynchronous reset, active low |
| gain_low_req | input | asynchronous request, 1 for 4.5 V/V |
| enable_req | input | asynchronous request, 1 to power the channel up |
| supply_good | input | asynchronous, the radio's power-good of vdd, 1 only while vdd is within 3.0 to 3.6 V |
| tap_high, tap_low | output | core input taps, registered |
| comp_low | output | low gain's Cf, registered |
| power_on | output | powers the channel up, registered, 0 during and after reset |
| gain_low | output | the gain in force |
| ready | output | high once the output has settled in the gain in force |

The request passes two flip-flops. When it differs from the gain in force, the new tap closes and ready falls on the same clock. On the next clock the old tap opens and comp_low and gain_low change with it, so only one Cf is connected during the overlap. ready rises SETTLE_CYCLES clocks after that. A request that reverses during the overlap clock opens the tap that has just closed, and one that reverses while the output settles starts a new change from the gain in force.

enable_req passes two flip-flops as well. When it rises, power_on rises on the next clock and ready STARTUP_CYCLES clocks after power_on, or later if a gain change is still settling. When it falls, ready falls on the next clock and power_on one clock later, so the ADC never samples a channel that is shutting down while ready is high. A gain request while powered down switches the taps as usual, and ready waits for power-up.

supply_good passes two flip-flops and acts as a second enable, because nothing in the 1.2 V domain can tell whether vdd is present. When it falls, ready and power_on fall together on the third clock, since vdd is already leaving. Each rise with enable_req high starts the power-up afresh with the full STARTUP_CYCLES, so ready follows the later of enable_req and supply_good by at most STARTUP_CYCLES + 4 clocks (19.70 us). The radio's power-on reset must hold rst_n low whenever vddd is below 0.9 V (datasheet, section Power sequencing).

Reset reaches the logic through a synchroniser that asserts at once and releases on the clock. tap_high sets and ready and power_on clear at once, while tap_low, comp_low and gain_low clear on the first clock with reset held, so a reset in the low gain is make-before-break as well. After reset the channel is powered down until enable_req is seen high.

| Parameter | Value | Source |
|---|---|---|
| SETTLE_CYCLES | 13 | 650 ns, 1.55 times the channel's slowest mode change (420 ns to the low gain at slow, 105 C, 3.0 V, the later of the differential and common-mode settling) in the mode_change bench |
| STARTUP_CYCLES | 390 | 19.5 us from power_on: at least 1.5 times the wake with iref arriving 10 us after power_on, counted to the common mode's 50 mV (12.75 us at slow, -40 C, 3.0 V, so at least 383), and at most 396 so that ready follows the later of enable_req and supply_good within 20 us (at most 19.70 us) |

The design notes "Mode-change timing" and "Start-up count after power-down" record the runs that set both counts.

Three command benches in `signoff/sense_channel.toml` check the logic once, since no analog corner bears on it:
- `logic`: a self-checking testbench (`benches/logic.sv`, Icarus) compares every output cycle by cycle with a reference model of the sequence written in the bench, which takes SETTLE_CYCLES and STARTUP_CYCLES from the module's instance, over every request order, reversals at every clock of a change, requests during the start-up count, enable_req and supply_good rising and falling in every state (during a gain change, the start-up count and the shut-down clock, with the other requests in one clock in each order, pulses shorter than a clock) and reset in every state. It also checks that ready is never high once supply_good has been low for three clocks, that power_on and ready are low whenever the logic's sample of supply_good is low, and that every rise of ready comes exactly STARTUP_CYCLES after power_on or SETTLE_CYCLES after the last switch change. It prints how often it reached each case, fails where one was never reached, and prints `failures`.
- `logic_reset`: a reset test (`benches/logic_reset.sv`, Icarus) from power-up with the clock running, with supply_good unknown, low and high, and from every state of the gain change and the power sequence, printing the number of outputs that are X or Z after reset as `unknown_outputs`.
- `flow`: `pointsense/flow.py` takes the module through the kit's stock OpenROAD flow (platform ihp-sg13g2, `flow/config.mk`) with the slow and fast corners, a 5% derate and a 50 ns clock, and prints the router's DRC violations and the setup and hold slack at each corner. The flow's own `make lvs` fails as installed and is not called.

`make logic` runs all three into build/logic. The planted faults `reset_low_tap_async` (tap_low clears at once on reset, which breaks before it makes) and `ready_without_reset` fail `logic_bench` and `logic_reset`, and `supply_good_ignored` (the logic powers up on enable_req alone) fails `logic_bench`.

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

CI's cost is counted in wall time and in CPU time (user plus system), because a later machine may have only two cores, and machines of one kind differ about twofold, so it is compared only against another commit on the same machine. A `.ci/run` on a clean clone of commit f06794a, with an empty HOME on an 8-core machine with nothing else running, took 30.3 minutes and 209.3 CPU minutes, and one of 82e3ba9 just before it on the same machine took 32.4 minutes and 211.2 CPU minutes. The ratio is 0.99, against the plan's 0.85 with the supply, common-mode and vddd-follow rows in, so the budget is not met and stands on the pending list as ci_budget. The start-up bench's 1 ms ramps and the gain-change runs with a compiled start-up count saved about 21 CPU minutes, and the new rows (mostly the 80 us supply record, the wake's longer hold and the follow search) took about as much. The design note "Bench cost" gives the time of each step and of each bench, and the cuts tried and not kept. A later `.ci/run` on a clean clone of commit 050bf4a, which changes the datasheet only, with an empty HOME on an 8-core machine, ended green (526 tests, `SIGNOFF PASS` on both configurations, 66 of 66 rows and 7 of 7 faults) in 49.2 minutes and 337.9 CPU minutes. No run of 82e3ba9 was made beside it on that machine, so it gives no ratio, and the budget row keeps the pair above.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE of the eight leaf cells and the top level |
| `layout/` | the core's gdstk script (`sense_amp_core.py`) and its picture script (`render.py`) |
| `crossings/` | the crossings configuration, its run script, the Cf variant writer and the generator of doc/crossings.md |
| `benches/` | ngspice decks, one per bench, the model's block decks (`model_network.sp`, `model_core.sp`), the logic's testbench and reset test (`logic.sv`, `logic_reset.sv`), the mode-change bench with the logic under d_cosim (`mode_change.sp`, `timescale.v`), the switch, level-shifter and vddd-detector block benches (`gain_select.sp`, `level_shift.sp`, `vddd_detect.sp`), the power-down benches (`power_down.sp`, `no_logic.sp`, `wake.sp`), the bench sense network (`fixture.spice`) and the core schematic copy with its drawn wells (`sense_amp_core_wells.spice`) |
| `pointsense/` | measurement code (`measure.py`, `post.py`, `wrdata.py`), the channel model (`model.py`) and its bench (`model_bench.py`), the logic's bench runner (`logic.py`) and flow script (`flow.py`), the figures of the mode-change, level-shifter and vddd-detector benches (`mode_change.py`, `level_shift.py`, `vddd_detect.py`), the offset drift of `make drift` (`drift.py`), the gm/ID table generator (`gmid.py`) and the datasheet's plots and tables (`plots.py`, `datasheet.py`) |
| `rtl/` | the gain-select and power-down logic (`sense_gain_ctrl.sv`) |
| `flow/` | the logic's OpenROAD flow configuration, constraints and timing script |
| `tables/` | gm/ID tables, generated by `pointsense/gmid.py` |
| `signoff/` | the channel's sign-off configuration, the core's own configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, design notes, the crossings record, the picture of the core and the datasheet's plots |
