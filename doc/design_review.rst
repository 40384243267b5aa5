Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner.
Its revised parts (the gain budget, the project rows, the layout of the core and the model) were
reviewed again after the first core had run at every corner; those findings are LR1 to LR5.
The second gain, the gain-select logic and the drawn macro were reviewed a third time, with short
loop, step and mode-change runs on a copy of the schematic core with its own low-gain network and
hv NMOS switches; those findings are NR1 to NR8.
The landed channel was reviewed a fourth time as a radio team would read it, with runs of the
sign-off's extracted decks changed only in load or stimulus; that finding is FR1. The power-down
section of the plan was then broken against the rest of the plan by reading, hand calculation and
the waveforms of the last sign-off run; those findings are FR2 to FR8.
The landed second gain and power-down were reviewed a fifth time, with copies of the sign-off's
decks changed only in stimulus (the mode change with its output common mode written out, vdd
rising after vddd, the wake with shunt current, a sagging vddd), and the plan's repairs were then
broken by reading and hand calculation; those findings are GR1 to GR9.
Each finding below is stated in our own words, with the fix that the design carries and the bench,
row or run that covers it. Where coverage is still missing, the entry says so and the item is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Slow corner, 3.0 V. The quad NMOS sources sit 1.1 to 1.26 V above the substrate, so body
       effect raises their threshold by about 0.27 V and a two-PMOS lift leaves the quad starved.
     - The second level shift is an NMOS diode whose source sits near the quad common source, so
       both NMOS devices see the same body effect. The quad PMOS sits in its own n-well tied to its
       common source.
     - ``headroom.margin_mv``, ``supply.idd_ma`` and ``gain.gain_vv`` at every corner, and the
       project row ``quiescent_common_mode`` (idle supply current at -50 and +100 mV input common
       mode against 0 mV, at most 10%, every corner at both supply and temperature ends).
   * - DR2
     - serious
     - Fast corner, bcs passives, 105 C. rhigh falls to 0.625 of nominal, a 1 Mohm common-mode
       sense loads the outputs and the gain error reaches 2.09%.
     - Common-mode sense resistors of 2 Mohm, quiescent current held within 10%, quad gm/ID of at
       least 16 at 105 C.
     - ``gain.gain_vv`` at every corner including fast at 105 C and sf with bcs passives;
       ``supply.idd_ma``. The hv PMOS reaches a gm/ID of about 10, not 16, so the worst gain is
       9.807 at sf, 105 C, 3.0 V: met, with a thin margin.
   * - DR3
     - serious
     - Output at 1.9 V. A cascode gate taken from the quad common source or from a plain mirror
       diode drops the output stack into triode, so the end-point gain falls by 2.1 to 2.2%.
     - Self-biased cascodes from split mirror diodes with a series rppd. The quad common source
       never biases a cascode.
     - ``gain.gain_vv`` (end points at 1.1 and 1.9 V) and ``headroom.margin_mv``.
   * - DR4
     - serious
     - Fast corner, 105 C, summing node at 0.09 V. A diode level-shifted for the slow corner puts
       the quad PMOS drain at 0.88 V, in triode.
     - The NMOS mirror input node is held at or below 0.45 V at fast, 105 C and above VDSAT plus
       50 mV at slow.
     - ``headroom.margin_mv`` at every corner and both temperature ends.
   * - DR5
     - serious
     - fs and sf corners. Two PMOS lifts against one NMOS and one PMOS in the quad let the quiescent
       current follow the threshold difference, up 1.6 times at fs and down to 0.64 at sf.
     - A complementary loop (PMOS lift and NMOS shift against NMOS and PMOS quad devices), and the
       sf and fs corners in sign-off with opposite passives.
     - Every row at the sf and fs corners of ``signoff/sense_channel.toml``.
   * - DR6
     - serious
     - 3.0 V, -40 to 105 C. Mirror poles limited by their offset share and the distributed
       capacitance of the Rf string leave a phase margin of 44 to 55 degrees.
     - Cf sized by the compensated-divider rule from the distributed string and the real summing
       node. The core puts about 2.3 pF there, so Cf is about 300 fF rather than the planned
       55 fF. Mirrors sized for phase margin first.
     - ``loop.dm_pm_deg`` at every corner and both ends of supply and temperature, on the
       extracted core. The Cf +-10% runs at slow and fast are in ``make crossings`` and recorded
       in the crossings record.
   * - DR7
     - serious
     - 1 ms supply ramp. A start-up time measured from the ramp start or end, or against the run's
       own final values, passes a stuck channel or fails a healthy one.
     - The figure is the time from the end of the ramp to the last violation of three absolute
       checks (output common mode, differential output, supply current), clipped at zero, and no
       figure when they never pass.
     - ``startup.start_us`` at every corner, both temperature ends, ramps of 1 us and 1 ms, and
       the project rows ``late_iref`` and ``late_vcmref`` (each reference 10 us after a 1 us
       ramp, timed from its arrival).
   * - DR8
     - serious
     - Headroom held only at the slow corner and lowest common mode, from device saturation voltages
       that extraction renumbers away.
     - The headroom figure is the common-mode margin beyond each end of the input range before the
       end-point gain falls 0.5%, from node voltages alone, at 3.0 V.
     - ``headroom.margin_mv``.
   * - DR9
     - minor
     - Each output's push and pull come from one branch and balance, so a common-mode control on
       the lifts or quad has no effect.
     - ``cmc`` acts on the output stage only: a fixed push per side and a pull set by the CMFB
       current, at least 0 to 50 uA per side.
     - ``track.vocm_error_mv`` and ``startup.start_us``.
   * - DR10
     - minor
     - Typical, 30 samples. Leaving out the noise gain, the fixed width and length offsets and the
       resistor mismatch puts sigma at 1.54 mV.
     - Lifts, shifts and quad at W*L of at least 80 um2, sigma held at or below 1.35 mV. L is
       1 um since the gain margin was raised, which the offset budget allows while sigma holds.
     - ``offset.offset_mv`` over 30 samples at typical, the project row ``offset_corners`` over
       30 samples at every corner, and the 300-sample run at typical in ``make crossings``.
   * - DR11
     - minor
     - CI time. About 200 runs and a 1 ms ramp at a fine step do not fit the first estimate.
     - Every bench is timed once and tabled, and the 1 ms ramp's step is capped at 0.2 us.
     - The bench time table in the README and the CI log.
   * - SR1
     - serious
     - Fast corner, 105 C, 3.0 V. The gain bench drives a ground-return shunt whose common mode
       stays near 0 V, so a gain 0.4% lower at -50 mV (inside the input range) passes the gain row
       and the headroom row alike.
     - The gain bench holds the input common mode apart from the differential input and takes the
       end-point gain at -50, 0 and +100 mV, printing the one furthest from 10 as ``gain_vv``.
     - ``gain.gain_vv`` at every corner.
   * - LR1
     - serious
     - Worst corner, extracted. The output is the only high-impedance node, so the crossover is
       the loop gain times the output pole. More loop gain at the same load moves the crossover
       up and costs margin, and halving L also shrinks the summing-node capacitance that Cf was
       sized for.
     - Loop gain and phase margin are budgeted together. The core's output carries a 6.3 pF MIM
       load that holds the crossover, Cf was resized with L, and the schematic keeps at least
       57 degrees.
     - ``loop.dm_pm_deg`` and ``step.settle_ns`` on the extracted core at every corner, and the
       project row ``gain_mismatch``.
   * - LR2
     - serious
     - The core alone at any corner. Push minus pull moves with I_Q and only the gain network
       loads the output common mode, so a core bench with no common-mode control rails its
       outputs and fails a sound core.
     - The core's own bench closes the loop through the gain network, the CMFB and the bias
       schematics and reads the gain as output over summing-node error. No ideal amplifier holds
       the output common mode.
     - ``core_gain.a_dm`` in ``signoff/sense_amp_core.toml``. The model bench's core run
       (``benches/model_core.sp``) closes the core's common-mode loop through the same CMFB and
       bias schematics, with the network as the outputs' load.
   * - LR3
     - serious
     - sf, 105 C, 3.0 V. A single small-signal loop gain predicts a higher gain than the bench's
       end-point slope across the 2 ohm leads at three input common modes, and the locked model
       row never runs at that point.
     - The model solves the loop at the end points and common modes as the gain bench does, with
       the 2 ohm leads in Rin, and a project row holds the agreement at the supply and temperature
       ends. On this core a single small-signal loop gain misses by at most 0.014 pp, not 0.18 pp,
       and the leads are worth 0.018 to 0.022 pp (design note "What the channel model holds and
       what it leaves out").
     - ``model.gain_agreement_pp`` in the locked row ``model_agreement`` (each corner at its own
       supply and temperature) and the project row ``model_agreement_ends`` (3.0 and 3.6 V, -40
       and 105 C, every corner). The planted fault ``rf_string_short`` (one Rf string a unit
       short) fails the row ``gain`` and moves the model's gain error from -1.01% to -6.19% and
       its offset from 0 to 15.1 mV at typical (``signoff sim signoff/sense_channel.toml model
       --corner typical`` on a patched copy).
   * - LR4
     - minor
     - Extracted core. The kit's Magic extraction holds no n-well capacitance, so the signal wells'
       capacitance to substrate is missing from the extracted netlist.
     - One loop run on a copy of the core schematic with each drawn signal well as a junction to
       vss, recorded in the design notes, and a 'tool:' row in ``signoff/pending``.
     - ``loop_wells.dm_pm_deg`` in the crossings configuration; ``signoff/pending``.
   * - LR5
     - minor
     - sf corner. A core row at an open-loop gain of 700 allows a channel gain below the 9.85 aimed
       for, and a core configuration without sf never sees the lowest gain.
     - The core's row is at least 800, and its configuration holds sf and both ends of supply and
       temperature.
     - ``core_gain.a_dm`` at typical, slow, fast and sf, at 3.0 and 3.6 V and -40 and 105 C.
   * - NR1
     - serious
     - Low gain, typical and slow, -40 C, 3.6 V. The feedback factor near the crossover rises
       about 1.36 times with the low gain's taps, and another 6.3 pF on each output raises the
       load only 1.56 times, so the margin falls to 54 to 56 degrees with hv NMOS tap switches.
       A 1 kohm tap switch or a Cf 10% small fails outright.
     - A load of 14.7 pF per output (two 70 x 70 um plates in ``sense_gain_load``, switched at
       first and connected in both gains since GR1) on top of the core's 12.6 pF, and a 20 um square Cf for each low-gain tap, sized from loop
       runs with the real switches and with no external load (design note "Low gain's output
       load and its plates"). Tap switches of 16/0.45 um, at most 151 ohm. At least 60 degrees
       on the schematic with no load in both gains (60.96 in the low gain, 61.81 in the high).
     - Project rows ``phase_margin_low``, ``cm_phase_margin_low``, ``phase_margin_no_load_low``
       and ``cm_phase_margin_no_load_low`` at every corner on the extracted core, at the points
       of least margin (design note "Low gain's worst points"), and ``tap_switch_resistance``
       (at most 250 ohm, every corner at 3.0 and 3.6 V and -40 and 105 C).
   * - NR2
     - serious
     - The drawn macro with Cf shrunk to 8 um square. The margin falls from 61 to 33 degrees,
       yet a 1 V step still settles in under 400 ns, so a settling row on the macro passes an
       unstable-looking loop. The loop bench's break point does not exist in a flat extraction.
     - The macro's row is the differential phase margin in both gains at the least-margin points,
       from a command bench that moves the drains of the core's output devices to new nets in the
       macro's extracted netlist and runs the double injection.
     - Not yet covered, because the macro is not drawn. Its configuration with this row is the
       pending item ``macro``.
   * - NR3
     - serious
     - Mode change at slow, 105 C, 3.0 V, shunt at 70 mV. The output settles within 1 mV about
       350 ns after a change, but a bench that prints only the request-to-ready time reports a
       constant of the RTL. With two settle cycles, ready rises with 6% of full scale still to go.
     - ``mode_change`` prints each change's settling time in the step bench's 0.1% band and the
       error at the first sample after ready. SETTLE_CYCLES is the worst measured settling with
       50% margin, and a planted cut of it must fail. With the load in both gains and the common
       mode counted (GR1), the slowest change takes 420 ns (slow, 105 C, 3.0 V), so
       SETTLE_CYCLES is 13 (650 ns).
     - Project rows ``mode_change`` and ``ready_margin`` (typical, slow and fs) and
       ``mode_change_fast_sf`` and ``ready_margin_fast_sf`` (fast and sf), all at 105 C, 3.0 V,
       each corner at the slowest point of a first run over every point (design note
       "Mode-change timing"). The planted fault ``settle_cycles_cut`` (SETTLE_CYCLES 2) fails
       ``ready_margin_fast_sf``.
   * - NR4
     - serious
     - Reset released at the end of a 1 us supply ramp, slow, -40 C. Start-up takes 2.06 us, and
       12 us with a late iref, but a settle count after reset raises ready after about 0.55 us.
     - Reset starts a count of its own that covers the 20 us start-up limit, longer than 1.5 times
       the worst start-up with a late iref. ready stays low until it ends.
     - ``logic.failures`` (row ``logic_bench``), which checks ready against the start-up count
       after every reset, and ``logic_reset.unknown_outputs``. In the channel, ``mode_change``
       ramps the supply, releases reset at its end, and holds the first ready to the same error
       and margin rows as each change, with the logic's clock count checked against the count
       that the RTL declares.
   * - NR5
     - serious
     - CI time. The low gain's rows, a settling row on the macro and five leaf configurations
       would push a CI run that already took 31.5 minutes and 222 CPU minutes past its budget.
     - The benches' cost is cut first without removing a row, point, sample or corner, each cut
       shown at one corner in the design note "Bench cost". The low gain's rows and
       ``mode_change`` run at the points found worst by a first run over every point.
     - The CI time and bench time tables of the design note "Bench cost", and the first run over
       every point of the low gain in the design note "Low gain's worst points".
   * - NR6
     - minor
     - During the make-before-break clock both tap switches short the first feedback unit, so the
       gain is about 9 for one clock, and with both Cf connected the loop has 47 degrees.
     - comp_low changes on the clock when the old tap opens, so only one Cf is connected during
       the overlap. The tap switches carry feedback current for that one clock, while ready is
       low.
     - ``logic.failures`` (row ``logic_bench``), which checks cycle by cycle that both taps are
       closed for exactly one clock and that comp_low moves with the opening of the old tap. On
       the channel's side, ``mode_change`` runs each change through the overlap clock with the
       logic, level shifters and switches as transistors, and times the settling from the
       opening of the old tap.
   * - NR7
     - minor
     - High gain, fs, -40 C, 3.6 V, with the switched load and the tap switches in place. The
       loop bench's operating point fails because the plates behind the off switches float.
     - Every capacitor plate behind an off switch has a DC path, and every bench converges at
       every point in both gains before a row depends on it.
     - Each Cf plate of the gain not in force goes to vss through its own switch, and the low
       gain's load plates are tied to vss in both gains (GR1). The loop runs over every point in both gains converge
       on the schematic and the extracted core (design notes "Low gain's output load and its
       plates" and "Low gain's worst points"), and every row runs in both gains where the plan
       names one.
   * - NR8
     - minor
     - An asynchronous reset in the low gain sets tap_high and clears tap_low at once. The level
       shifters' slower rising edge then makes it break-before-make for up to 45 ns.
     - tap_high sets at reset at once, while tap_low and comp_low clear on the first clock with
       reset still held.
     - ``logic.failures`` (row ``logic_bench``) and ``logic_reset.unknown_outputs`` (row
       ``logic_reset``), whose reset test clocks during reset.
   * - FR1
     - serious
     - A sampling ADC connects its 5 pF only while it tracks. With that load removed, the
       extracted channel's differential margin at -40 C, 3.6 V fell from 60.3 to 48.2 degrees at
       fast (crossover 16.8 to 26.6 MHz), and to 49.1 and 49.6 degrees at typical and slow. Every
       loop, step and track bench held a fixed 5 pF, so no row saw it.
     - The core's own output cmim grew from 6.3 to 12.6 pF per output (two 60 x 70 um plates a
       side), sized by schematic loop runs with no external load, so the compensation no longer
       leans on the ADC. The ADC's load is the bench fixture's parameter ``cload``. The low gain's
       switched load (14.7 pF per output) was sized on top of it by the same rule.
     - Project rows ``phase_margin_no_load`` and ``cm_phase_margin_no_load`` (``cload`` = 0, every
       corner at its point of least margin) and ``settling_heavy_load`` (``cload`` = 10 pF, every
       corner at its slowest point), from the first run over every point recorded in the design
       note "Margin without the ADC's load", and in the low gain ``phase_margin_no_load_low``,
       ``cm_phase_margin_no_load_low`` and ``settling_heavy_load_low`` (design note "Low gain's
       worst points").
   * - FR2
     - serious
     - Slow, -40 C, 3.0 V, with enable_req high at reset release and iref 10 us late. A start-up
       count of 1.5 times a wake with iref present (about 2 us) would raise ready about 3.3 us
       after the ramp while the channel is unbiased until 13 us, and with the outputs following
       the sense pins the ADC would read an error of 96% of full scale with ready high.
     - STARTUP_CYCLES counts from power_on and covers the wake with iref arriving 10 us after
       power_on with 50% margin: 390 clocks (19.5 us) against a wake of 12.75 us at slow, -40 C,
       3.0 V, counted to the common mode's 50 mV (design notes "Start-up count after power-down"
       and "Common-mode overshoot after a late iref").
     - The mode_change bench with ``iref_delay`` = 10u, in rows ``ready_margin_late_iref`` and
       ``ready_margin_late_iref_slow`` (ready after the settled output) and ``startup_cover`` and
       ``startup_cover_slow`` (power_on to ready at least 1.5 times the wake), each corner at its
       slowest wake, each wake counted to the later of the 0.1% band and the common mode's 50 mV.
       ``ready_margin_supply`` holds the wake with iref present, after vdd arrives and after a
       dip.
   * - FR3
     - moderate
     - STARTUP_CYCLES = 400 raised ready 20.15 to 20.2 us after the request, past the 20 us limit,
       and no row bounded ready from above.
     - STARTUP_CYCLES = 390 lies in the window of 382 to 396 clocks at 20 MHz; ready follows
       enable_req by at most 394 clocks (19.70 us). The window stays open, so the 20 us holds with
       iref up to 10 us late as well.
     - Project rows ``wake_ready`` and ``wake_ready_slow`` (mode_change: enable_req to ready, at
       most 20 us, iref 10 us late, each corner at its slowest wake).
   * - FR4
     - moderate
     - vddd at 0 V with vdd up. Identical level shifters with every input at 0 V settle alike, so
       either the channel stays powered or both taps open; a default set by leakage takes seconds
       at -40 C.
     - ``sense_vddd_detect`` (at most 0.2 uA) forces every level shifter output to its safe state
       (powered down, high tap closed, low tap and comp_low open) through an NMOS on a latch node
       of each shifter (design note "vddd detector").
     - Project rows ``supply_current_no_logic`` and ``safe_state_no_logic`` (every corner, 3.6 V,
       -40 and 105 C, 1 us and 1 ms vdd ramps, every shifter output checked) and
       ``vddd_detect_current``; the vddd_detect bench also turns every latch over from its unsafe
       state at full vdd.
   * - FR5
     - minor
     - A wake measured soon after power_on falls starts from a partly charged output and looks
       faster than it is.
     - The wake bench holds the channel powered down for 45 us before power_on rises, more than
       15 us and ten output time constants (up to 4.4 us) with the low gain's load in both gains,
       and fails where the outputs still move before power_on rises.
     - Project row ``wake``.
   * - FR6
     - minor
     - With iref still sunk in power-down, 10 uA flows from the 3.3 V rail, ten times the 1 uA
       limit, unseen by a row that meters vdd alone.
     - ``sense_bias`` opens the iref pin through a PMOS switch when powered down, and holds every
       mirror gate at vss.
     - Project row ``supply_current_off``, which meters the vdd and iref pins together.
   * - FR7
     - minor
     - The plan said that no output goes below vss when powered down, but the outputs follow the
       sense pins down to -50 mV.
     - The datasheet's power-down section says so, and that the 50 mV forward bias is harmless.
     - Datasheet text; ``power_down.vcm_off_mv`` prints the outputs' level with no shunt current.
   * - FR8
     - minor
     - The start-up rows run each corner at its own supply only.
     - Not taken for the locked rows. The wake row runs at 3.0 and 3.6 V at every corner, so the
       core's escape from its zero-current state is shown at both supply ends, though not under a
       supply ramp.
     - Project row ``wake`` (every corner, 3.0 and 3.6 V, -40 and 105 C, both gains).
   * - GR1
     - serious
     - Change to the low gain at slow, 105 C, 3.6 V, 70 mV at the shunt. comp_low pulled the low
       gain's switched plates, which had followed their outputs, to vss, and the output common mode
       fell from 1.49 to 0.81 V within 4 ns. It was still 115 mV low at ready, overshot by 136 mV
       and stayed outside 50 mV for 1.5 us. The mode_change bench timed the differential output
       alone.
     - The low gain's output cmim stays connected in both gains, so comp_low switches only the
       feedback capacitors and a change moves no output charge. mode_change times the later of
       the differential output's entry into the 0.1% band and the common mode's entry into 50 mV
       of vcmref, and reads the error and the common mode at every clock edge while ready is high.
       SETTLE_CYCLES (13) follows from the slower settling (design note "Output common mode at a
       gain change").
     - Project rows ``mode_change``, ``ready_margin`` and ``mode_change_common_mode`` (and their
       fast and sf rows), each corner at its slowest change.
   * - GR2
     - serious
     - vddd and the logic up first, enable_req high, vdd on a 1 ms ramp (slow, -40 C, 3.0 V). The
       start-up count ran out while vdd was at 0.06 V, ready rose and the ADC read -67 mV for
       700 mV. A vdd dip while powered up had the same cause.
     - sense_gain_ctrl takes supply_good, the radio's power-good of vdd, through two flip-flops.
       While it is low, power_on and ready are low, ready falls within three clocks of its fall,
       and each rise restarts the power-up with the full STARTUP_CYCLES.
     - ``logic.failures`` (row ``logic_bench``) with supply_good in every state, the planted fault
       ``supply_good_ignored``, and the project row ``ready_margin_supply`` (mode_change with vdd
       arriving 25 us after enable_req and with a 5 us dip to 2.0 V in the low gain, also held to
       the error and the common mode at every clock edge with ready high).
   * - GR3
     - minor
     - vddd sagging to 0.75 V at slow, -40 C, 3.6 V, above the vddd detector's threshold. A level
       shifter there keeps its last word whatever its input, so the channel stayed powered at
       0.95 mA in its last gain.
     - The radio's power-on reset of the 1.2 V rail holds the logic in reset whenever vddd is below
       0.9 V, and the reset word is the safe word, which the shifters take while they still follow
       (datasheet, section Power sequencing).
     - Project rows ``shift_follow_vddd`` (the lowest vddd at which every shifter follows both
       edges within 1 us, at most 0.9 V, every corner) and the vddd_detect bench's sag to 0.75 V
       with the reset word.
   * - GR4
     - minor
     - The wake bench had no shunt current, so its differential check held before power_on rose
       and could not fail, and the low gain's differential wake was timed nowhere.
     - The wake runs with shunt current near full scale in each gain and compares the output with
       the gain in force times the shunt voltage, and fails where the output is already in its band
       before power_on rises.
     - Project row ``wake`` (every corner, 3.0 and 3.6 V, -40 and 105 C, both gains).
   * - GR5
     - serious
     - CI cost. The same ``.ci/run`` took 164.5 CPU minutes on one machine and 372 on another of
       the same kind, which on two cores would pass CI's 120 minute limit.
     - The budget is a ratio against the run of 82e3ba9 on one machine. The mode-change runs that
       judge only the gain changes start with a short start-up count compiled for that bench, and
       the start-up bench's 1 ms ramps take a longer step cap with a breakpoint grid, with their
       figures shown unchanged (design note "Bench cost").
     - ``.ci/run``'s time lines and the README's CI run.
   * - GR6
     - serious
     - A vdd detector read through an inverter on vddd. With vdd at 0.06 V every vdd-domain node
       sits near vss, so the inverter reports a good supply.
     - Not built. supply_good comes from the radio (GR2).
     - Not applicable.
   * - GR7
     - serious
     - A threshold-voltage vdd detector inside 0.2 uA. The gain reads 9.599 at 2.5 V and 9.836 at
       2.6 V (slow, -40 C), so the threshold must sit between about 2.75 and 2.95 V at every
       corner, which a threshold-voltage detector with its 1.9 to 1 spread cannot.
     - Not built. The radio's power-good has the reference (GR2).
     - Not applicable.
   * - GR8
     - serious
     - A higher vddd detector threshold, or shifters that follow lower. The detector's NMOS carries
       about 0.1 uA at its threshold, and a latch weak enough to lose to that misses the 50 ns
       delay tenfold. A forced power-down with the logic unaware would also leave ready high.
     - Not built. The logic is held in reset below 0.9 V instead (GR3).
     - Not applicable.
   * - GR9
     - minor
     - The CMFB's recovery was put at 40 uA into 32 pF (1.25 V/us), where 0.73 V/us (about 24 uA)
       was measured.
     - The plan's figure is corrected. With the load kept connected no gain change has to move
       that charge.
     - mode_change's common-mode settling (GR1).
