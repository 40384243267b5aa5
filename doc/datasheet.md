# pointsense-amp current-sense channel

## Design

The channel measures the current in a power amplifier's ground return from the voltage across a low-side shunt, and hands it to the housekeeping ADC as a differential voltage at a 1.5 V common mode. It has two gains. After reset the gain is 10 V/V, with a full scale of +-80 mV at the shunt. For high-power transmit modes the radio's digital side can select 4.5 V/V, with a full scale of +-177.8 mV. Both gains give 1.6 Vpp differential at the outputs at full scale.

It is a fully differential inverting amplifier. Each side has a string of eleven identical 10 kohm rppd units, and a switch connects each core input to one of two taps on it. In the high gain the tap leaves one unit as Rin and ten as Rf. In the low gain the tap sits one unit further along, so Rin is two units and Rf nine. The gain is set by a ratio of identical units in both cases. The core's inputs are gates, so the tap switches carry no DC current and their on-resistance costs no gain accuracy. Each tap has its own MIM feedback capacitor to the opposite output (15 um square in the high gain, 20 um square in the low gain), and a switch at the tap end connects the one of the gain in force.

The amplifier core is a self-biased cross-coupled class-AB stage (Chen and Chang, "Self-biased cross-coupled low-cost fully-differential CMOS operational amplifier", Electronics Letters 41(9), 2005). PMOS followers lift the summing nodes from about 0.14 V into the cross-coupled quad's range, and the quad's currents are mirrored with a gain of about 6 into cascode outputs that bias themselves. The loop is compensated by its output load alone. 12.6 pF of MIM capacitance from each output to vss, drawn over the core, sets the dominant pole. Near the crossover the low gain's feedback factor is about 1.5 times the high gain's, so each output carries a further 14.7 pF (two 70 um x 70 um cmim plates to vss). These plates stay connected in both gains, so a gain change moves no charge on the outputs and leaves their common mode where it was. The ADC's sampling capacitor is connected only while it tracks, so the loop holds its margin in both gains with anything from no load to the ADC's 5 pF. In the high gain the crossover is 4.2 to 6.7 MHz with the ADC's 5 pF and up to 8.0 MHz with none, and in the low gain up to 13.5 MHz with none. The output common mode is sensed by two 2 Mohm resistors with an undivided cmim bypass and servoed to vcmref by a single PMOS pair, and a cascode mirror fans the 10 uA reference out to the core and the CMFB.

The gain is selected by three logic inputs in a 1.2 V domain (tap_high, tap_low and comp_low), and a fourth, power_on, powers the channel up. A level shifter per input turns each into vdd levels and their complements for the switches. The logic that drives them, sense_gain_ctrl, is delivered as synthesisable SystemVerilog for the radio's own digital flow. It switches the taps make-before-break, powers the channel up and down on the radio's request, and raises ready once the output has settled in the gain in force.

Powered down, the channel draws at most 1 uA from vdd and the iref pin together. The bias stops every mirror output and opens the iref pin, the core's self-biased loop is held at zero current by switches on its own nodes, and the CMFB's tail stops. A small detector of the logic supply in the vdd domain forces every level shifter to its safe state (powered down, high tap closed, low tap and comp_low open) while vddd is absent.

The gain error is mostly the finite loop gain, about 1% of the 10 V/V and about half that in the low gain, while the ratio of the units contributes about 0.02%. Untrimmed offset at 3 sigma is the largest term, even at full scale. The tables below split the error at every corner.

![Layout of the amplifier core](img/sense_amp_core_layout.png)

The core is 148.6 um x 218.4 um, drawn by one gdstk script with the quad NMOS as a common-centroid array and the quad PMOS and lift followers in four cross-quad wells. The four output cmim plates, two per output and mirrored about the core's axis, cover its upper half. The core's power-down switches are drawn with it. The gain network, the switches, the low gain's load, the level shifters, the vddd detector, the CMFB and the bias are not drawn yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| sensep | input | shunt terminal on the amplifier side, through its Kelvin lead |
| sensen | input | shunt terminal on the ground side, through its Kelvin lead |
| outp, outn | output | differential output to the ADC, 1.5 V common mode |
| vcmref | input | output common-mode reference, gate only |
| iref | input | 10 uA bias reference, sunk by the channel |
| tap_high | logic input, vddd domain | 1 connects each core input to its high-gain tap |
| tap_low | logic input, vddd domain | 1 connects each core input to its low-gain tap |
| comp_low | logic input, vddd domain | 1 connects the low gain's Cf, 0 connects the high gain's Cf |
| power_on | logic input, vddd domain | 1 powers the channel up, 0 powers it down |
| vddd | supply | logic supply of the four level shifters, sensed by the vddd detector, 1.08 to 1.32 V |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground and substrate |

The gain is positive from (sensep - sensen) to (outp - outn) in both gains.

The four logic inputs must be driven by sense_gain_ctrl, or by logic that keeps its sequence, and only the gain states below are allowed, powered up or down. Both taps open leaves the core's inputs floating. power_on is independent of the gain state: powered down, the tap and Cf switches keep the state that the logic drives.

| tap_high | tap_low | comp_low | State |
|---|---|---|---|
| 1 | 0 | 0 | 10 V/V, the state after reset |
| 0 | 1 | 1 | 4.5 V/V |
| 1 | 1 | 0 or 1 | overlap clock of a change, ready low, comp_low still that of the gain being left |

During the overlap both tap switches carry the feedback current of the first Rf unit, which they short through about 300 ohm, so the gain is about 9 V/V for that one clock (nine Rf units over one, by hand calculation). Only one Cf is connected.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage, vdd | 3.0 | 3.3 | 3.6 | V |
| Logic supply, vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Differential input (sensep - sensen), 10 V/V | -80 | | 80 | mV |
| Differential input (sensep - sensen), 4.5 V/V | -177.8 | | 177.8 | mV |
| Input common mode | -50 | 0 | 100 | mV |
| vcmref | | 1.5 | | V |
| iref | | 10 | | uA |
| Load on each output, stable | 0 | 5 | 5 | pF |
| Load on each output, settling within 1 us | 0 | 5 | 10 | pF |
| Kelvin lead resistance, each | | 2 | | ohm |
| Clock of sense_gain_ctrl | | 20 | | MHz |

The benches feed vcmref through 10 kohm, iref from a PMOS mirror off vdd, and the input through a 50 mohm shunt with its two 2 ohm leads. They drive the logic inputs rail to rail from vddd through 1 kohm, the logic's output impedance. Each corner runs at its own logic supply (1.2 V at typical, sf and fs, 1.08 V at slow and 1.32 V at fast).

## Electrical characteristics

Unless a section names another run, every figure below is from one run of `signoff run signoff/sense_channel.toml`, in `.ci/run` on a clean clone of commit 6a5fbed, which ended `SIGNOFF PASS` and is called the sign-off run from here on. It covers the corners typical (tt, 3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -40 C), fast (ff, bcs passives, 3.6 V, 105 C), sf (bcs passives) and fs (wcs passives), at the supplies and temperatures that each row names. In that run the core is extracted from its layout (capacitance only), and the other cells are their schematics with estimated wire loads. Rows marked model come from the channel model, built from block runs of that corner. Min and Max are the extremes over every corner and point. Typ is the median over the typical corner's points. Sampled rows are given as mean - 3 sigma and mean + 3 sigma. The offset on the core's schematic comes from the 300-sample offset step of `make crossings`, run alone on the circuits of 6a5fbed (`signoff sim crossings/channel_crossings.toml offset --schematic --corner typical --samples 300 -j 8 --out build/crossings/offset_schematic`); the other steps of `make crossings` (doc/crossings.md) were not run again on these circuits.

The first table is the high gain (10 V/V), which every row of the specification holds.

<!-- generated by make datasheet: characteristics -->
| Parameter | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|
| Closed-loop gain, end points of the +-80 mV input | 9.866 | 9.899 | 9.922 | V/V | at least 9.8 and at most 10.2 | extracted core |
| Closed-loop gain with mismatch, mean and 3 sigma of 30 samples, where the gain is lowest | 9.846 | not run at typical | 9.894 | V/V | at least 9.8 and at most 10.2 | extracted core |
| Differential loop phase margin with the gain network and 5 pF loads | 75.87 | 80.78 | 85.01 | deg | at least 55 | extracted core |
| Common-mode loop phase margin with the gain network and 5 pF loads | 68.65 | 75.22 | 80.04 | deg | at least 55 | extracted core |
| Differential loop phase margin with the ADC's loads removed | 73.49 | 77.06 | 79.94 | deg | at least 55 | extracted core |
| Common-mode loop phase margin with the ADC's loads removed | 69.45 | 73.78 | 76.86 | deg | at least 55 | extracted core |
| 1 V differential output step to 0.1% | 203.2 | 299.4 | 405.4 | ns | at most 1000 | extracted core |
| 1 V differential output step to 0.1% with 10 pF on each output | 259.7 | 348.6 | 433.9 | ns | at most 1000 | extracted core |
| Input offset, untrimmed, mean and 3 sigma of 30 samples | -2.284 | 0.2539 | 2.792 | mV | at least -6 and at most 6 | extracted core (the specification holds it on the schematic) |
| Input offset, untrimmed, mean and 3 sigma of 300 samples at typical | -2.619 | 0.058 | 2.735 | mV | at least -6 and at most 6 | core schematic, `make crossings` |
| Input offset, untrimmed, mean and 3 sigma of 30 samples, every corner | -2.309 | 0.2539 | 2.835 | mV | at least -6 and at most 6 | extracted core |
| Input offset from the model, mean and 3 sigma of 30 samples | -2.615 | 0.2023 | 3.02 | mV | at least -6 and at most 6 | model |
| Input-referred noise, 1 kHz to 1 MHz, at 105 C | 23.89 | 24.99 | 26.06 | uVrms | at most 60 | extracted core (the specification holds it on the schematic) |
| Supply current at 3.3 V and 27 C | 0.9338 | 0.9464 | 0.959 | mA | at most 1.2 | extracted core (the specification holds it on the schematic) |
| Change of the idle supply current at -50 and +100 mV input common mode against 0 mV, the larger one | 0.2756 | 0.5765 | 0.955 | % | at most 10 | extracted core |
| Input common-mode margin beyond -50 and +100 mV before the end-point gain falls 0.5%, outputs at both extremes, 3.0 V | 250 | 250 | 250 | mV | at least 50 | extracted core |
| Time from the end of the supply ramp until output common mode, differential output and supply current hold, clipped at zero | 0 | 0.8375 | 2.059 | us | at most 20 | extracted core |
| Start-up with iref arriving 10 us after a 1 us supply ramp, timed from its arrival | 1.317 | 1.698 | 2.045 | us | at most 20 | extracted core |
| Start-up with vcmref arriving 10 us after a 1 us supply ramp, timed from its arrival | 0.6119 | 1.054 | 1.381 | us | at most 20 | extracted core |
| Whole channel on transistors, worst settled error of a full-scale staircase | 0.7772 | 1.029 | 1.335 | % of full scale | at most 2 | extracted core |
| Worst settled output common-mode error against vcmref | 0.4559 | 9.127 | 26.67 | mV | at most 50 | extracted core |
| Supply rejection at 1 MHz, input-referred, mean - 3 sigma of 30 samples | 72.95 | 77.68 | 82.4 | dB | at least 50 | extracted core |
| THD at 1.6 Vpp differential and 10 kHz, on the model | -108.2 | -106.3 | -101.4 | dB | at most -60 | model |
| Model gain error against the transistors | 1.396e-06 | 4.466e-05 | 4.678e-05 | percentage points | at most 0.2 | model |
| Model gain error against the transistors at the supply and temperature ends, where the loop gain is lowest | 2.062e-08 | 1.715e-05 | 0.0002169 | percentage points | at most 0.2 | model |
<!-- end of generated table -->

The specification holds the offset, the noise and the supply current on the schematic. The offset is lower on the extracted core, because the kit draws its fixed width and length mismatch once per device instance and the extracted netlist has one instance per finger. With the whole core as its schematic, 30 samples at typical give mean - 3 sigma and mean + 3 sigma of -3.27 and 3.23 mV in the high gain and -3.76 and 3.61 mV in the low gain (`signoff sim signoff/sense_channel.toml offset noise supply --schematic -j 8`, with the circuits of 6a5fbed; the same figures as on the circuits before the power-down switches). The noise and the supply current agree between the schematic and the extracted core within 0.4% in both gains (the same run, every corner).

### Low gain

The low gain (4.5 V/V) has the project's own rows, with the specification's limits where it has one for the high gain. The gain's limits are 2% about 4.5 V/V. The loop and step rows run at each corner's worst point, which a first run over every point found (design note "Low gain's worst points"), and the offset is sampled at typical alone. The tap switches and the level shifter have block benches of their own, run on their schematics, and the tap-switch rows cover the switches of both gains.

<!-- generated by make datasheet: characteristics_low -->
| Parameter | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|
| Closed-loop gain in the low gain, end points of the +-177.8 mV input | 4.466 | 4.474 | 4.48 | V/V | at least 4.41 and at most 4.59 | extracted core |
| Differential loop phase margin in the low gain with the gain network and 5 pF loads | 62.37 | 63.55 | 64.32 | deg | at least 55 | extracted core |
| Common-mode loop phase margin in the low gain with the gain network and 5 pF loads | 69.2 | 73.45 | 76.64 | deg | at least 55 | extracted core |
| Differential loop phase margin in the low gain with the ADC's loads removed | 59 | 60.24 | 61.13 | deg | at least 55 | extracted core |
| Common-mode loop phase margin in the low gain with the ADC's loads removed | 70.1 | 74.36 | 77.38 | deg | at least 55 | extracted core |
| 1 V differential output step to 0.1% in the low gain | 310 | 397 | 491.1 | ns | at most 1000 | extracted core |
| 1 V differential output step to 0.1% in the low gain with 10 pF on each output | 311.2 | 401.5 | 497.9 | ns | at most 1000 | extracted core |
| Input offset in the low gain, untrimmed, mean and 3 sigma of 30 samples | -2.77 | 0.2354 | 3.24 | mV | at least -6 and at most 6 | extracted core |
| Input-referred noise in the low gain, 1 kHz to 1 MHz | 33.51 | 35.16 | 36.76 | uVrms | at most 60 | extracted core |
| Idle supply current in the low gain | 0.9248 | 0.9378 | 0.9509 | mA | at most 1.2 | extracted core |
| Input common-mode margin beyond -50 to +100 mV in the low gain | 250 | 250 | 250 | mV | at least 50 | extracted core |
| Model gain error against the transistors in the low gain, every corner at its own supply and temperature | 1.567e-06 | 2.035e-05 | 2.278e-05 | percentage points | at most 0.2 | model |
| On-resistance of the tap switches, summing node at 0.1 and 0.4 V, both gains | 67.9 | 100.9 | 150.7 | ohm | at most 250 | sense_gain_select schematic |
| Leakage of an off tap switch with 0.1 V across it, both gains | 0.0122 | 0.05264 | 0.2336 | nA | at most 1 | sense_gain_select schematic |
| Level shifter delay, input at vddd/2 to each output at vdd/2, both edges, 0.3 pF per output | 3.072 | 4.468 | 6.753 | ns | at most 50 | sense_level_shift schematic |
<!-- end of generated table -->

The start-up, staircase, output common-mode, supply rejection, THD, quiescent common-mode and gain-mismatch rows run in the high gain only. The channel starts in the high gain, since reset selects it. Outside the sign-off run, the benches of those rows were run once in the low gain at their rows' points and converge there, with supply rejection of 68.7 dB (mean - 3 sigma of 30 samples at typical) and an idle-current change of at most 0.97% (design note "Low gain's worst points"). The staircase bench judges its output against 10 V/V and gives no figure for the low gain.

## Load range

The ADC connects its sampling capacitor to the outputs only while it tracks, so the loop must hold with anything from no load to the ADC's 5 pF on each output. The core's own 12.6 pF per output and the low gain's 14.7 pF, connected in both gains, set the crossover, and the ADC's load only lowers it. The table gives each end of the range at its worst point over every corner, from the sign-off run.

<!-- generated by make datasheet: load_range -->
| Gain | Load on each output | Least differential margin | Least common-mode margin | Slowest 1 V step to 0.1% |
|---|---|---|---|---|
| 10 V/V | none | 73.49 deg (fast, -40 C, 3.6 V) | 69.45 deg (fast, 105 C, 3.0 V) |  |
| 10 V/V | 5 pF | 75.87 deg (fast, -40 C, 3.6 V) | 68.65 deg (fast, 105 C, 3.0 V) | 405.4 ns (slow, 105 C, 3.0 V) |
| 10 V/V | 10 pF |  |  | 433.9 ns (slow, 105 C, 3.0 V) |
| 4.5 V/V | none | 59 deg (fast, -40 C, 3.6 V) | 70.1 deg (fast, 105 C, 3.0 V) |  |
| 4.5 V/V | 5 pF | 62.37 deg (fast, -40 C, 3.6 V) | 69.2 deg (fast, 105 C, 3.0 V) | 491.1 ns (slow, 105 C, 3.0 V) |
| 4.5 V/V | 10 pF |  |  | 497.9 ns (slow, 105 C, 3.0 V) |
<!-- end of generated table -->

The rows with no load and with 10 pF, and every loop and step row of the low gain, run at the points where a first run over every corner, supply and temperature found them worst (design notes "Margin without the ADC's load" and "Low gain's worst points"). The specification asks for 55 degrees and 1000 ns.

## Bandwidth, slew rate and swing

These figures come from runs of the channel with the ADC's 5 pF on each output, core extracted, with the circuits and benches of 56b12e3.

| Corner | -3 dB bandwidth, 4.5 V/V | Output swing with the gain within 9.8 to 10.2 V/V |
|---|---|---|
| typical | 2.93 to 3.08 MHz | 4.01 to 5.15 Vpp |
| slow | 2.35 to 2.48 MHz | 4.01 to 5.16 Vpp |
| fast | 3.79 to 3.95 MHz | 3.98 to 5.14 Vpp |
| sf | 3.76 to 3.93 MHz | 3.93 to 5.09 Vpp |
| fs | 2.36 to 2.49 MHz | 4.04 to 5.19 Vpp |

The 10 V/V bandwidth and slew rate were measured before the low gain's 14.7 pF load was connected in both gains. That load lowers both, so they are not given for the present circuit.

Each range covers 3.0 and 3.6 V and -40 and 105 C. The bandwidth is that of the differential output against the shunt voltage, from an AC run of the whole channel. In the low gain it is set mostly by the pole of Rf and Cf, at about 2.9 MHz, so it follows the passives' corner. In the high gain the loop's crossover lies close to that pole (about 4.7 MHz) and lowers the bandwidth below it. The slew rate is the steepest slope of the differential output during the 1 V step of the settling row. That step may not drive the output stage to its current limit, so the figure is a lower bound. In the low gain the step runs only at 105 C and 3.0 V, where it slews at 10.7 to 14.7 V/us. The swing is the differential output swing at the largest symmetric input at which the end-point gain stays within the specification's limit, the least of -50, 0 and +100 mV input common mode. It is lowest hot and at 3.0 V, 3.93 Vpp at sf, well beyond the 1.6 Vpp full scale. The swing bench runs in the high gain only.

Runs: `signoff sim signoff/sense_channel.toml noise swing --corner typical,slow,fast,sf,fs --at vdd=3.0,3.6 --at temp=-40,105 -j 2` for the bandwidth and swing, both gains in the noise bench, and the step runs of the sign-off run for the slew rate.

## Error split

The model takes the core's open-loop curve, the network's resistances and the core's input noise from block runs at each corner, solves the loop at the end points, and gives the error in three parts. Each is a share of the full scale at the sense pins. The gain error is that of the worst input common mode. The offset is the larger of mean - 3 sigma and mean + 3 sigma over 30 samples. Noise is the rms from 1 kHz to 1 MHz at the corner's own supply and temperature. The sum adds the three, with the noise taken at 3 sigma. The transistor figures come from the same runs: the gain and noise from the whole channel in the model bench, and the offset from the row offset_corners.

<!-- generated by make datasheet: split -->
| Corner | Gain error, model | Gain error, transistors | Offset 3 sigma, model | Offset 3 sigma, transistors | Noise, model | Noise, transistors | Sum, model |
|---|---|---|---|---|---|---|---|
| typical | 1.011% | 1.011% | 3.717% | 3.489% | 0.027% | 0.027% | 4.809% |
| slow | 0.854% | 0.854% | 3.751% | 3.474% | 0.024% | 0.025% | 4.678% |
| fast | 1.271% | 1.271% | 3.661% | 3.543% | 0.030% | 0.030% | 5.022% |
| sf | 1.117% | 1.117% | 3.656% | 3.460% | 0.026% | 0.026% | 4.850% |
| fs | 0.928% | 0.928% | 3.776% | 3.522% | 0.028% | 0.028% | 4.788% |
<!-- end of generated table -->

The gain error is systematic and always low, so a one-point gain calibration removes most of it, and a reading at zero current removes the offset. Noise is negligible at full scale.

The model's and the transistors' offset samples are separate draws of the kit's mismatch, so they agree in distribution only, and 30 samples give sigma with a standard error of about 13%. Every corner uses the same 30 seeds, so the corners are not independent checks of the spread. In the sign-off run sigma at typical is 0.92 mV from the model and 0.85 mV on the transistors, which is why the model's offset column is the larger one. Over 100 samples at typical (`signoff sim signoff/sense_channel.toml model_offset offset --corner typical --samples 100`, with the circuits of 56b12e3), mean - 3 sigma and mean + 3 sigma are -2.24 and 2.25 mV on the transistors and -2.71 and 2.72 mV from the model, a sigma of 0.75 and 0.91 mV. The model's spread is about 20% above the transistors' there too, against a standard error of about 7% for each. The same run gives -2.62 and 2.65 mV on the transistors in the low gain. On the circuits of f5855ac, before the second gain, the same command gave a sigma of 0.91 mV on the transistors and 0.92 mV from the model. The spread moves with the order of the netlist alone, because ngspice hands out each instance's mismatch from one fixed-seed sequence in netlist order: the 300-sample schematic run gives a sigma of 0.89 mV with the switch cell ahead of the core in the channel and 0.97 mV with it behind, on otherwise identical netlists (`signoff sim crossings/channel_crossings.toml offset --schematic --corner typical --samples 300`), so differences of 10 to 20% between these sets are sampling, not design.

The model's gain error agrees with the transistors' to within a small fraction of the specification's 0.2 percentage points. The last column shows what a single small-signal loop gain at 0 V common mode would miss against the end-point solution.

<!-- generated by make datasheet: agreement -->
| Corner | At its own supply and temperature | Worst at 3.0 and 3.6 V, -40 and 105 C | Single small-signal T against the end points |
|---|---|---|---|
| typical | 4.5e-05 pp | 0.00022 pp | 0.009 pp |
| slow | 1.4e-06 pp | 3.4e-05 pp | 0.014 pp |
| fast | 1e-05 pp | 0.00018 pp | 0.007 pp |
| sf | 4.4e-05 pp | 0.00019 pp | 0.010 pp |
| fs | 4.7e-05 pp | 3.2e-05 pp | 0.009 pp |
<!-- end of generated table -->

### Low gain

The low gain's split is a share of its +-177.8 mV full scale, and it holds less than the high gain's. The model bench runs in the low gain at each corner's own supply and temperature, and its gain and noise columns come from it, the model's solution beside the whole channel on transistors in the same runs. The offset was sampled on the transistors at typical alone (row offset_low, 30 samples). The model's offset bench runs in the high gain alone, so the sign-off run holds no model offset in the low gain, and no model sum. The last column adds the transistors' gain error, offset and 3 sigma of noise where the offset was sampled.

<!-- generated by make datasheet: split_low -->
| Corner | Gain error, model | Gain error, transistors | Offset 3 sigma, transistors | Noise, model | Noise, transistors | Sum, transistors |
|---|---|---|---|---|---|---|
| typical | 0.565% | 0.565% | 1.822% | 0.017% | 0.017% | 2.440% |
| slow | 0.485% | 0.485% | not sampled | 0.016% | 0.016% | not sampled |
| fast | 0.707% | 0.707% | not sampled | 0.019% | 0.019% | not sampled |
| sf | 0.624% | 0.624% | not sampled | 0.016% | 0.017% | not sampled |
| fs | 0.520% | 0.520% | not sampled | 0.018% | 0.018% | not sampled |
<!-- end of generated table -->

## Gain drift over temperature

A radio that calibrates the gain once at 27 C sees the gain's change over temperature as the error left after that calibration. The table gives the end-point gain's change from -40 to 105 C, (G(105 C) - G(-40 C)) / G(27 C) / 145 C, in ppm/C, from the gain rows of the sign-off run (gain and gain_low, every corner at 3.0 and 3.6 V and at -40, 27 and 105 C). The gain is the worst of the three input common modes at each point, as the gain row takes it.

<!-- generated by make datasheet: gain_drift -->
| Corner | 10 V/V, 3.0 V | 10 V/V, 3.6 V | 4.5 V/V, 3.0 V | 4.5 V/V, 3.6 V |
|---|---|---|---|---|
| typical | -21.7 | -22.1 | -11.7 | -12.1 |
| slow | -19.4 | -20.1 | -10.3 | -11.0 |
| fast | -24.5 | -24.8 | -13.2 | -13.5 |
| sf | -24.4 | -24.8 | -13.2 | -13.5 |
| fs | -19.5 | -20.1 | -10.5 | -11.0 |
<!-- end of generated table -->

The gain falls as the temperature rises, because the core's open-loop gain falls and the error of the finite loop gain grows with it. The low gain has twice the loop gain, and its drift is about half the high gain's.

## Offset drift over temperature

The untrimmed offset is taken at -40 and 105 C on the same 30 mismatch samples at the typical corner and 3.3 V, so that each sample's drift is its own change over the 145 C span. A trim or a zero-current reading at 27 C leaves this drift. The table gives the mean and 3 sigma at each end and of the drift, input-referred, and names its run. It is written by `make drift`, which runs outside CI, and was last run on the circuits of 56b12e3. A drift of 2 uV/C at 3 sigma moves the offset by about 0.16 mV from 27 C to either end, 0.2% of the high gain's full scale.

<!-- generated by make drift -->
| Gain | Figure | Mean | 3 sigma | Mean - 3 sigma | Mean + 3 sigma | Unit |
|---|---|---|---|---|---|---|
| 10 V/V | Offset at -40 C | -0.079 | 2.019 | -2.098 | 1.940 | mV |
| 10 V/V | Offset at 105 C | -0.091 | 2.103 | -2.194 | 2.012 | mV |
| 10 V/V | Drift, (105 C - -40 C) / 145 C | -0.08 | 1.88 | -1.97 | 1.80 | uV/C |
| 4.5 V/V | Offset at -40 C | -0.135 | 2.530 | -2.665 | 2.395 | mV |
| 4.5 V/V | Offset at 105 C | -0.149 | 2.620 | -2.770 | 2.471 | mV |
| 4.5 V/V | Drift, (105 C - -40 C) / 145 C | -0.10 | 1.95 | -2.06 | 1.85 | uV/C |

30 samples at typical, 3.3 V, each with the same mismatch draw at both temperatures, input-referred. Run: `signoff sim signoff/sense_channel.toml offset --corner typical --samples 30 --at vdd=3.3 --at temp=-40,105 -j 4 --out build/drift`.
<!-- end of generated table -->

## Gain-select logic

sense_gain_ctrl is one synthesisable SystemVerilog module in the vddd domain, clocked by the housekeeping clock. It takes the radio's requests for a gain and for power, drives the channel's four logic inputs, and tells the radio when the output may be sampled.

| Port | Direction | Function |
|---|---|---|
| clk | input | housekeeping clock, 20 MHz |
| rst_n | input | asynchronous reset, active low |
| gain_low_req | input | request, 1 for 4.5 V/V, need not be synchronous to clk |
| enable_req | input | request, 1 to power the channel up, need not be synchronous to clk |
| supply_good | input | the radio's power-good of vdd, 1 while vdd is within 3.0 to 3.6 V, need not be synchronous to clk |
| tap_high, tap_low | output | to the channel's pins of the same names, registered |
| comp_low | output | to the channel's pin comp_low, registered |
| power_on | output | to the channel's pin power_on, registered, 0 during and after reset |
| gain_low | output | the gain in force, 1 for 4.5 V/V |
| ready | output | high once the output has settled in the gain in force |

The request is synchronised by two flip-flops. When it differs from the gain in force, the new tap closes and ready falls on the same clock. On the next clock the old tap opens, and comp_low and gain_low change with it, so that the core's inputs are never left open and only one Cf is connected. ready rises SETTLE_CYCLES clocks after that. A request that reverses during the overlap clock opens the tap that has just closed, and one that reverses while the output settles starts a new change from the gain in force.

enable_req is synchronised by two flip-flops as well. When it rises, power_on rises on the next clock, and ready rises STARTUP_CYCLES clocks after power_on, or later if a gain change is still settling. When it falls, ready falls on the next clock and power_on one clock after that, so the ADC never samples a channel that is already shutting down while ready is high. A shut-down once begun runs to power_on falling, and a request that returns meanwhile waits for the next power_on rise and its full start-up count. A gain request while powered down switches the taps make-before-break as usual and runs its settle count, but ready waits for power-up.

supply_good is synchronised by two flip-flops and acts as a second enable. While it is low, power_on and ready are low. Both fall together on the third clock after its fall. Each rise of supply_good with enable_req high starts the power-up afresh with the full STARTUP_CYCLES, so the 20 us to ready counts from the later of enable_req and supply_good.

Reset is synchronised so that it asserts at once and releases on the clock. On reset tap_high sets and ready and power_on clear at once, while tap_low, comp_low and gain_low clear on the first clock with reset held, so a reset in the low gain is make-before-break as well. The clock must therefore run during reset. After reset the channel is powered down until enable_req is seen high.

| Parameter | Value | At 20 MHz | Source |
|---|---|---|---|
| SETTLE_CYCLES | 13 | 650 ns | 1.55 times the slowest change of a first run over every corner and point, 420 ns to the low gain at slow, 105 C, 3.0 V, the later of the differential and common-mode settling (design note "Mode-change timing") |
| STARTUP_CYCLES | 390 | 19.5 us | counted from power_on, inside a window of 383 to 396 clocks. From below it covers the wake with iref arriving 10 us after power_on with 50% margin, counted to the later of the 0.1% band and the common mode's 50 mV (12.75 us at slow, -40 C, 3.0 V). From above, ready follows the later of enable_req and supply_good within 20 us, at most 394 clocks (19.70 us) when a request cuts a shut-down short and 19.62 us in the mode-change bench (design notes "Start-up count after power-down" and "Common-mode overshoot after a late iref") |

The module's own benches check it once, since no analog corner bears on it. A self-checking testbench compares every output cycle by cycle with a reference model of the sequence, over every request order, reversals at every clock of a change, requests during the start-up count, enable_req and supply_good rising and falling in every state (during a gain change, during the start-up count and the shut-down clock, with the other requests moving in one clock in each order, and pulses shorter than a clock), and reset in every state. It prints how often it reached each case and fails where one was never reached. A reset test in Icarus counts the outputs, power_on among them, that are unknown after reset, from power-up and from every state of the gain change and the power sequence. The kit's stock OpenROAD flow routes the module with its slow and fast corners, a 5% derate and a 50 ns clock. The results are from the sign-off run.

<!-- generated by make datasheet: logic -->
| Check | Result | Unit | Limit | From |
|---|---|---|---|---|
| Gain-select logic against its reference model, self-checking bench, failures | 0 | failures | at most 0 | RTL in Icarus |
| Gain-select logic after reset in Icarus, unknown outputs | 0 | outputs | at most 0 | RTL in Icarus |
| Gain-select logic through the kit's OpenROAD flow, routed, violations | 0 | violations | at most 0 | routed design, OpenROAD |
| Setup slack of the routed logic at the slow corner with a 5% derate | 38.7 | ns | at least 0 | routed design, OpenROAD |
| Setup slack of the routed logic at the fast corner with a 5% derate | 39.32 | ns | at least 0 | routed design, OpenROAD |
| Hold slack of the routed logic at the slow corner with a 5% derate | 0.5927 | ns | at least 0 | routed design, OpenROAD |
| Hold slack of the routed logic at the fast corner with a 5% derate | 0.1027 | ns | at least 0 | routed design, OpenROAD |
<!-- end of generated table -->

## Mode change

The mode-change bench runs sense_gain_ctrl in Icarus inside the channel's own transient, with the level shifters, switches and channel as transistors. vdd ramps over 1 us, reset is released at the end of the ramp with the clock already running, and the shunt holds 70 mV, inside both full scales. The channel is powered up, then the low gain is requested and then the high gain. For each change the bench gives the settling time, which is the later of the differential output's entry into the step bench's 0.1% band (1 mV) and the output common mode's entry into 50 mV of vcmref, ready minus the settling time, and the largest error against the nominal gain in force (as a share of its full scale) and the largest common-mode offset at any rising clock edge while ready is high. Settling is timed from the last switch change of a gain change, where the logic's count starts. The bench also counts the clock edges that it fed the logic after each event against the counts that the logic was compiled with, and fails where they differ. These runs judge the gain changes alone, so they compile the logic with a start-up count of 80 clocks, and the wake is held by the runs below with the logic's own count.

Each corner runs at its slowest gain change, which a first run over every point found at 105 C and 3.0 V for every corner (design note "Mode-change timing"). The figures are from the sign-off run, with the limits of the rows mode_change, ready_margin and mode_change_common_mode (at most 2% of full scale, a margin of at least 0, and at most 50 mV).

<!-- generated by make datasheet: mode_change -->
| Corner | Point | Settling to 4.5 V/V, differential / common mode | Settling to 10 V/V, differential / common mode | Ready margin, to 4.5 / to 10 V/V | Largest error with ready high | Largest common-mode offset with ready high |
|---|---|---|---|---|---|---|
| typical | 105 C, 3.0 V | 338.0 / 0.0 ns | 256.3 / 0.0 ns | 312.0 / 393.7 ns | 1.055% | 17.92 mV |
| slow | 105 C, 3.0 V | 419.8 / 0.0 ns | 326.7 / 0.0 ns | 230.2 / 323.3 ns | 0.985% | 13.90 mV |
| fast | 105 C, 3.0 V | 262.6 / 0.0 ns | 187.2 / 0.0 ns | 387.4 / 462.8 ns | 1.147% | 23.44 mV |
| sf | 105 C, 3.0 V | 265.2 / 0.0 ns | 192.0 / 0.0 ns | 384.8 / 458.0 ns | 1.167% | 26.69 mV |
| fs | 105 C, 3.0 V | 416.5 / 0.0 ns | 321.4 / 0.0 ns | 233.5 / 328.6 ns | 0.968% | 11.82 mV |
<!-- end of generated table -->

The change to the low gain is the slowest event, because the low gain's loop is slower to settle its last millivolt. The output load is the same in both gains, so a change moves no charge on the outputs and the common mode stays within a few tens of millivolts of vcmref. The error while ready is high is the static gain error of the gain in force, at 70 mV on the shunt.

![Gain change and back](img/mode_change.png)

The change to 4.5 V/V and back to 10 V/V at slow, 105 C, 3.0 V, with the start-up count of 80 clocks compiled for the run. The differential output is above, its common mode against vcmref with the 50 mV limits in the middle, and ready and comp_low below. The dots mark where the differential output enters the 0.1% band for good, and the dotted lines are the nominal gains times the shunt voltage.

## Power-down

The channel is needed only while the power amplifier transmits, and the radio powers it down in between through sense_gain_ctrl's enable_req. After reset it is powered down.

**Enable sequence.** enable_req rises, with supply_good high; after the two synchroniser clocks power_on rises on the next clock; the channel wakes from its zero-current state by its normal start-up path; ready rises STARTUP_CYCLES (390) clocks after power_on, 19.62 us after enable_req in the mode-change bench and at most 19.70 us for any request at 20 MHz. enable_req falls; ready falls on the next clock; power_on falls one clock later. A gain change may be requested in either state.

**Powered down**, with power_on low at the pin:
- sense_bias stops every mirror output and opens the iref pin, so the radio's reference source sits in compliance and delivers nothing; the pin never rises above vdd.
- The core's self-biased loop is held at zero current by switches on its own nodes (lift and shift current sources, push mirror gates, cascode bias diodes), not only by the loss of its bias, and the CMFB's tail stops with cmc held where the pull is off.
- The level shifters draw leakage alone, and the tap and Cf switches keep the state that the logic drives.
- Each output settles through the eleven units of its gain network to the opposite sense pin (outp to sensen, outn to sensep), with a time constant of about 3.6 us in either gain (110 kohm and 32 pF with the ADC's 5 pF, by hand calculation). Each output therefore sits at the level of one sense pin, and the differential output is minus the shunt voltage (about -70 mV with 70 mV on the shunt, the level before the wake in the plot below). At -50 mV input common mode and the low gain's full scale, outp sits at sensen, about -139 mV. The outputs' junctions to the substrate are then forward biased by up to 139 mV, far below a junction's turn-on (by hand calculation, not simulated apart from the rows below), and the output cmim plates need no discharge path of their own.

**iref at power-up.** The radio's references (iref and vcmref) should be present when enable_req rises. The start-up count still holds ready low for an iref that arrives up to 10 us after power_on, with 50% margin on the wake, so the 20 us from enable_req to ready holds in that case too. With iref later still, ready may rise before the output has settled.

**Logic supply absent.** The radio's 3.3 V rail often rises before its 1.2 V rail. While vddd is below the threshold of the vddd detector (0.33 to 0.63 V over the corners, 3.0 to 3.6 V and -40 to 105 C), the detector forces every level shifter into the safe state by driving its latch nodes: powered down, high tap closed, low tap and comp_low open. The channel then draws what it draws powered down, whatever the logic pins do. The detector draws at most 0.2 uA from vdd (row vddd_detect_current, vddd absent, or held at 1.08 V, at its level or at 1.32 V, each in a transient); while vddd passes through its threshold, its buffer draws a crossing current of up to about 90 uA (fast, 105 C, 3.0 V, in a DC sweep of the detector alone) for as long as vddd takes to pass (design note "vddd detector").

The rows supply_current_off (vdd and iref pin currents, mean of the last microsecond of 30 us powered down), supply_current_no_logic and safe_state_no_logic (vddd at 0 V, 25 us after vdd ramps of 1 us and 1 ms, every level shifter output in its safe state within 20 us of the ramp's end) and wake (from power_on rising at the pin, after 45 us powered down with the shunt at 90% of the full scale in force, to the last violation of the start-up bench's three checks with the differential output held within 20 mV of the gain times the shunt voltage, both gains, 3.0 and 3.6 V) run at every corner at -40 and 105 C, the current rows at 3.6 V. Every current is the mean over a transient's last microsecond, never an operating point. The table gives the largest figure of each corner's points, the outputs' largest distance from vss powered down with no shunt current, and each gain's range of wake times. The figures are from the sign-off run.

<!-- generated by make datasheet: power_down -->
| Corner | Supply current, powered down | Supply current, vddd absent | Safe state after the vdd ramp, vddd absent | Output level, powered down | Wake, 10 V/V | Wake, 4.5 V/V |
|---|---|---|---|---|---|---|
| typical | 0.08777 uA | 0.00324 uA | 0 us | within 0.5618 mV of vss | 2.057 to 2.26 us | 2.03 to 2.145 us |
| slow | 0.09051 uA | 0.001435 uA | 0 us | within 2.066 mV of vss | 2.253 to 2.47 us | 2.191 to 2.566 us |
| fast | 0.08465 uA | 0.009594 uA | 0 us | within 0.2056 mV of vss | 1.613 to 1.953 us | 1.583 to 1.869 us |
| sf | 0.09193 uA | 0.004524 uA | 0 us | within 0.2178 mV of vss | 1.566 to 1.913 us | 1.53 to 1.909 us |
| fs | 0.08356 uA | 0.002957 uA | 0 us | within 2.018 mV of vss | 2.224 to 2.535 us | 2.174 to 2.404 us |
<!-- end of generated table -->

The rows wake_ready and wake_ready_slow hold enable_req to ready in the mode-change bench with iref arriving 10 us after power_on, at each corner's slowest wake in the high gain (-40 C, 3.0 V, and at slow 3.0 and 3.6 V). At the same points ready_margin_late_iref holds ready after the settled output, and startup_cover holds the time from power_on to ready at 1.5 times the wake or more. The figures are from the sign-off run.

<!-- generated by make datasheet: wake_ready -->
| Corner | Point | Wake from power_on, differential / common mode | ready from enable_req | Ready margin of the wake | Count over wake |
|---|---|---|---|---|---|
| typical | -40 C, 3.0 V | 11.45 / 12.57 us | 19.62 us | 6.93 us | 1.55 |
| slow | -40 C, 3.0 V | 11.56 / 12.75 us | 19.62 us | 6.75 us | 1.53 |
| slow | -40 C, 3.6 V | 11.54 / 12.69 us | 19.62 us | 6.81 us | 1.54 |
| fast | -40 C, 3.0 V | 11.35 / 12.36 us | 19.62 us | 7.14 us | 1.58 |
| sf | -40 C, 3.0 V | 11.37 / 12.39 us | 19.62 us | 7.11 us | 1.57 |
| fs | -40 C, 3.0 V | 11.54 / 12.73 us | 19.62 us | 6.77 us | 1.53 |
<!-- end of generated table -->

![Wake with iref 10 us late](img/wake.png)

A wake at slow, -40 C, 3.0 V with iref arriving 10 us after power_on and the logic's own start-up count, the case that sets STARTUP_CYCLES from below. The differential output is above, the common mode over the shaded band of 50 mV about vcmref in the middle, and power_on and ready below. The dots mark where each output enters its band for good.

## Power sequencing

The channel has two supplies, vdd and the logic's vddd, and the radio may bring them up and down in either order. Two signals from the radio keep the channel safe in every order:
- supply_good, the radio's power-good of the vdd rail, into sense_gain_ctrl. It must be high only while vdd is within 3.0 to 3.6 V. The gain holds its limit only in that range (9.836 V/V at 2.6 V and 9.599 V/V at 2.5 V, slow, -40 C), and a threshold inside the channel would spread too far over the corners to tell a good vdd from a bad one, so the radio's power-management unit, which has the reference, must supply it.
- rst_n, held low by the radio's power-on reset of the 1.2 V rail whenever vddd is below 0.9 V. The logic's reset word is the level shifters' safe word, and every shifter follows its input down to 0.9 V (row shift_follow_vddd), so the shifters take the safe word while vddd falls and keep it while vddd rises.

| Order | What the channel does |
|---|---|
| vdd first, vddd later | Below the vddd detector's threshold the detector forces every shifter to the safe word. Between the threshold and 0.9 V the logic is in reset, and above 0.9 V the shifters follow its reset word. The channel stays powered down until enable_req and supply_good are both high. |
| vddd first, vdd later | The logic runs, but power_on and ready stay low while supply_good is low. supply_good rises when vdd passes 3.0 V, power_on follows, and ready rises STARTUP_CYCLES clocks after power_on. |
| vdd dips while powered up | supply_good falls as vdd passes 3.0 V, and ready and power_on fall together on the third clock. When vdd returns the power-up starts afresh with the full count. |
| vddd sags or falls | Below 0.9 V the logic is in reset, so the shifters take the safe word while they still follow. Below the detector's threshold the detector holds it. |

ready is therefore high only while vddd is present and the output has settled in the gain in force, and it falls within three clocks of supply_good falling.

The supply record of the mode-change bench runs both orders at once at slow, -40 C, 3.0 V, the least margin of a first run at every corner: vddd and the logic come up first, vdd arrives 25 us after enable_req, and after the change to 4.5 V/V vdd dips to 2.0 V for 5 us with 1 us edges. supply_good comes from a bench source through 1 kohm that follows vdd through 3.0 V. The rows ready_margin_supply, mode_change_supply and mode_change_common_mode_supply hold it to the same limits as the gain changes. The figures are from the sign-off run.

<!-- generated by make datasheet: supply -->
| Corner | Point | Event | Settling, differential / common mode | Ready margin | Largest error with ready high | Largest common-mode offset with ready high |
|---|---|---|---|---|---|---|
| slow | -40 C, 3.0 V | Wake after vdd arrives, from power_on | 1.07 / 2.21 us | 17.29 us | 0.739% | 2.98 mV |
| slow | -40 C, 3.0 V | Change to 4.5 V/V, from the last switch change | 398.6 / 0.0 ns | 251.4 ns | 0.190% | 7.08 mV |
| slow | -40 C, 3.0 V | Wake after the dip, from power_on | 0.89 / 2.53 us | 16.97 us | 0.188% | 3.97 mV |
<!-- end of generated table -->

![Supply record](img/supply_good.png)

The supply record at slow, -40 C, 3.0 V. supply_good follows vdd through 3.0 V, power_on rises three clocks after it, and ready rises 390 clocks after power_on. The channel then changes to 4.5 V/V, vdd dips to 2.0 V for 5 us, ready and power_on fall together, and the channel wakes again when vdd returns. The outputs are above, with the band of 50 mV about vcmref shaded, and vdd, supply_good, power_on and ready are below. The dots mark where the differential output enters its 0.1% band and the common mode enters 50 mV of vcmref for good.

## Level shifters

Each of the four logic inputs passes through its own level shifter, a cross-coupled latch in vdd driven by hv NMOS pull-downs from the input and its complement, which gives the switches vdd levels and their complements. Once it has switched, its current from either supply is leakage alone. A fifth NMOS on one latch node of each shifter, driven by the vddd detector, forces the shifter's safe state while vddd is absent; with vddd present its gate sits at vss. The table comes from the level shifter's own bench in the sign-off run, on its schematic, with the input driven through 1 kohm and 0.3 pF on each output. The delay is from the input at vddd/2 to each output at vdd/2, the slower of both outputs and both edges, over 3.0 and 3.6 V and -40 and 105 C, and the row level_shift_delay holds it at 50 ns. The static currents are averaged over each held input state, and the largest of all points and both states is given.

<!-- generated by make datasheet: level_shift -->
| Corner | vddd | Delay, slowest edge | Static current from vdd, largest | Static current from vddd, largest |
|---|---|---|---|---|
| typical | 1.2 V | 3.706 to 5.501 ns | 0.1821 nA | 0.02625 nA |
| slow | 1.08 V | 5.084 to 6.753 ns | 0.04822 nA | 0.00813 nA |
| fast | 1.32 V | 3.072 to 4.737 ns | 0.7592 nA | 0.09431 nA |
| sf | 1.2 V | 3.651 to 5.414 ns | 0.1988 nA | 0.04895 nA |
| fs | 1.2 V | 3.797 to 5.615 ns | 0.2614 nA | 0.01456 nA |
<!-- end of generated table -->

## Typical performance

All plots are drawn by `make datasheet` from the run folders of the sign-off run, except the offset histogram, which is from the 300-sample run of `make crossings`. The plots other than the mode change are of the high gain.

![End-point gain against temperature](img/gain_vs_temperature.png)

End-point gain at the worst of the three input common modes, every corner, 3.0 and 3.6 V.

![Differential loop gain](img/loop_gain.png)

Differential loop gain with the gain network and 5 pF loads, at the typical corner and at the point of least phase margin.

![1 V output step](img/step.png)

1 V differential output step at the point of slowest settling, both edges.

![Input-referred noise density](img/noise_density.png)

Input-referred noise density at 105 C, every corner.

![Offset histogram](img/offset_histogram.png)

Input offset over 300 mismatch samples at the typical corner, core schematic.

![Start-up](img/startup.png)

Start-up after a 1 us supply ramp at the slowest corner and temperature.

After a fast supply ramp the output common mode rises through vcmref and overshoots before it settles, and the ADC's inputs see that excursion. The startup bench prints it as vocm_peak_mv, the signed (outp + outn)/2 - vcmref furthest from zero once the common mode has first come within 50 mV of vcmref (after vcmref has arrived). No row judges it. The table gives the worst over every corner and point of the three start-up rows in the sign-off run.

<!-- generated by make datasheet: startup_peak -->
| Start-up case | Worst peak output common-mode excursion | Where |
|---|---|---|
| 1 us supply ramp | +108 mV | typical, -40 C |
| iref 10 us after a 1 us ramp | +112 mV | typical, -40 C |
| vcmref 10 us after a 1 us ramp | +131 mV | fs, -40 C |
| 1 ms supply ramp | -50 mV, no overshoot beyond the 50 mV band | fast, 105 C |
<!-- end of generated table -->

The figure's window opens when the common mode first enters the 50 mV band, so it misses an overshoot that comes before that. With vcmref arriving late, the common mode follows vcmref's 1.5 V/us ramp with the CMFB's pull cut off, and when the ramp ends it overshoots vcmref by about 0.55 V for about 1 us while the pull returns (slow, -40 C). The channel before the second gain did the same (0.553 V above vcmref 0.5 us after the ramp), but its common mode first entered the band after the overshoot, so its figure read +48 mV (design note "Common-mode overshoot after a late vcmref").

## Limits of use

- Inputs beyond full scale are characterised in the high gain only, by the output swing above. The input common-mode range holds at least 250 mV beyond -50 and +100 mV in both gains before the end-point gain falls by 0.5% (the reach of the headroom sweep).
- The loop was run with 0 and 5 pF per output and the step with 5 and 10 pF. Loads above 10 pF were not simulated.
- The figures hold for vcmref at 1.5 V and iref at 10 uA. Other values were not simulated.
- Start-up was simulated in the high gain with 1 us and 1 ms supply ramps, and with iref or vcmref arriving 10 us after the supply. The mode-change bench starts with a 1 us ramp, reset released at its end and the channel powered down until enable_req rises 2 us later. The wake was simulated in both gains from a steady power-down with vdd, vddd and the references present, and in the high gain with iref arriving 10 us after power_on; a wake with vcmref arriving late was not simulated.
- The mode change was simulated with the shunt at 70 mV, at each corner's slowest point. Reversed requests and reset during a change are covered by the logic's own testbench, not in the channel's transient.
- THD is from the model only, in the high gain, with the input common mode held while the differential input swings, as in the gain bench. A transient THD on the transistors was not run.
- The kit's extraction holds no n-well capacitance. Loop runs on a copy of the core schematic with the drawn wells show 0.33 degrees less phase margin than the schematic alone with 5 pF per output and 0.44 degrees less with no load, in the high gain, which the extracted phase margin does not include.
- With vddd absent the channel was simulated after vdd ramps of 1 us and 1 ms with vddd at 0 V, and the detector with its four level shifters alone also with vddd rising after vdd and collapsing under a driven word. vddd rising during the vdd ramp was not simulated on the whole channel, and a vddd held between 0.3 and 1.08 V is outside the operating conditions.
- Power-down and wake were simulated with the shunt at 0 mV (powered-down current, wake) and at 70 mV (mode-change bench), not at full scale.
- The offset is untrimmed.
