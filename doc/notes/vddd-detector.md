# vddd detector

The detector senses vddd with an hv NMOS (4u/0.45u) against a long PMOS pull-up (0.3u/200u) and squares the sense node up with two inverters, so force sits at vdd while vddd is absent and at vss once it is present. Force drives one NMOS on a latch node of each level shifter, on the side that gives that bit its safe state. The first cut of the cell failed twice, once on its current and once on a fast vdd ramp.

## Current with the logic supply present

In the first cut the pull-up's gate sat on vss. Its current is then set by vdd alone and does not fall when vddd rises, and it is highest at -40 C and 3.6 V, where the mobility is highest. A DC sweep of vddd on the detector alone gave, with vddd present:

| Corner, -40 C, 3.6 V | Gate on vss | Gate on vddd, vddd 1.08 V |
|---|---|---|
| typical | 0.227 uA | 0.099 uA |
| slow | 0.212 uA | 0.090 uA |
| fast | 0.242 uA | 0.108 uA |
| sf | 0.235 uA | 0.104 uA |
| fs | 0.219 uA | 0.095 uA |

The limit is 0.2 uA. We moved the pull-up's gate to vddd. With vddd absent the pull-up is as strong as before, and once vddd is present its overdrive drops by vddd. The largest current over the logic's range of 1.08 to 1.32 V is now 0.108 uA, at the fast corner, -40 C and 3.6 V. The threshold moved down by about 15 mV and lies between 0.33 V (fast, 105 C, 3.0 V) and 0.63 V (slow, -40 C, 3.6 V).

## Fast vdd ramp

The pull-up charges the sense node and its own channel with a fraction of a microampere, so the sense node followed a 1 us vdd ramp about 1 us late. Force stayed low for the whole ramp, and the latches kept the state that they woke in. In the vddd_detect bench some output lay on its unsafe side of half the supply for 0.74 to 0.84 us of the ramp at every corner (power_on_hv near 0.9 V with vdd at 1.4 V, tap_high_hv near 0.5 V at the ramp end). The safe state still came within 0.16 us of the ramp end.

We added a 96 fF cmim capacitor from vdd to the sense node, so that the node rises with a fast ramp and force follows vdd from the start. No output now lies on its unsafe side once vdd exceeds 1 V, and the safe state holds at the end of the ramp, at every corner, at 3.0 and 3.6 V, -40 and 105 C, with ramps of 1 us and 1 ms, and also with 10 us and 100 us ramps at the slow, fast and sf corners. The pull-up now charges the capacitor as well when vddd collapses, so the latches reach their safe state 2.0 to 3.3 us after vddd starts to fall (2 us fall), in place of 1.0 to 1.9 us.

## Notes

- The force NMOS (0.3u/0.45u, gate at vdd) sinks at least 5.3 times the current of a latch load (0.5u/2u, gate at vss) with both drains at mid-rail, at sf, -40 C and 3.6 V. In the bench, every latch is turned over from the opposite of its safe state at full vdd when vddd collapses, at every corner.
- While vddd passes through the threshold the buffer carries a crossing current of up to about 90 uA (fast, 105 C, 3.0 V in the DC sweep). It lasts only as long as vddd takes to pass the threshold.
- With the force NMOS added, the level shifter's slowest delay (slow, 105 C, 3.0 V) went from 6.721 to 6.753 ns, and its largest static current (fast, 105 C, 3.6 V) from 0.694 to 0.759 nA.

## Runs

The figures of the cell as it stands were run again with `signoff sim signoff/sense_channel.toml vddd_detect --at vdd=3.0,3.6 --at temp=-40,105 --at supply_ramp=1u -j 8` on b60582f, every corner: threshold 0.328 to 0.634 V, largest detector current 0.1085 uA (fast, -40 C, 3.6 V, vddd held at 1.08 V in the transient), no output on its unsafe side once vdd exceeds 1 V and the safe state held at the ramp's end at every point, the latches turned over 1.97 to 3.31 us after vddd starts to fall, and a largest vdd current in the DC sweep of vddd of 91 uA (fast, 105 C, 3.0 V), the buffer's crossing current. The figures of the earlier cuts (the pull-up's gate on vss, and the cell without the capacitor) and of the force NMOS against a latch load come from runs of those cuts and of the cells alone, which were not kept. The level shifter's figures are from its bench, `benches/level_shift.sp`.

The row vddd_detect_current takes the largest of four means over 5 us of the transient: vddd absent after the ramp and after its loss, vddd at the corner's level, and vddd held at 1.08 V and then at 1.32 V after it returns. An earlier cut took the last two from the bench's DC sweep, which is an operating point. In the run above the hold at 1.08 V gives the sweep's figure at every point to the four digits printed, and the current falls from 1.08 to 1.32 V at every point. The sweep's largest current over the range is still printed (detect_sweep_ua), and the row no longer reads it.

## Logic supply between absent and present

Above the detector's threshold the shifters are released, but a cross-coupled shifter follows its input only once vddd is high enough for its pull-down to overcome the PMOS load. In between it keeps its last word. If vddd sags to 0.75 V at slow, -40 C, 3.6 V while the channel is powered up, the channel therefore stays powered at 0.95 mA in its last gain. Neither a higher threshold nor a shifter that follows lower fits in 0.2 uA (the plan, section Power-down). We rely on the radio's power-on reset of the 1.2 V rail instead. It holds the logic in reset whenever vddd is below 0.9 V, and the reset word is the safe word, so the shifters take it on the way down while they still follow and keep it until vddd has recovered.

The vddd_detect bench shows both halves of this after its detector sequence:
- **Sag.** The logic drives the opposite of the safe word at the corner's vddd, and vddd then falls to 0.75 V in 2 us. The pins take the reset word as vddd passes 0.9 V, with tap_high following vddd down, and vddd stays at 0.75 V for 10 us before it returns. sag_unsafe_outputs counts the shifter outputs that lie more than 10% of vdd from their safe rail at any time from the bottom of the sag until 5 us after vddd has returned. The bench fails if the shifters had not taken the opposite word before the sag.
- **Follow search.** vddd then steps down from 1.0 V to 0.65 V in 25 mV steps of 2.5 us, and every pin rises and falls once on each level. A level is followed when every output is on its old rail at the edge of its pin and within 10% of vdd from its new rail from 1 us after the edge to the next edge. follow_vddd_v is the lowest level down to which every level from 1.0 V is followed. The search stays above the detector's highest threshold, and the bench fails if the force line is asserted on a judged level or if the top level is not followed.

| Corner | follow_vddd_v, -40 C (3.0 / 3.6 V) | follow_vddd_v, 105 C (3.0 / 3.6 V) |
|---|---|---|
| typical | 0.75 / 0.75 | 0.65 / 0.65 |
| slow | 0.825 / 0.825 | 0.725 / 0.725 |
| fast | 0.675 / 0.675 | 0.65 / 0.65 |
| sf | 0.775 / 0.8 | 0.675 / 0.675 |
| fs | 0.7 / 0.725 | 0.65 / 0.65 |

A figure of 0.65 V is the floor of the search, so the shifters follow lower still. The row shift_follow_vddd holds the figure at or below 0.9 V, and shift_safe_after_sag holds the count at 0, which it is at every point. The shifters need no change.

At slow, -40 C, 3.6 V the shifters follow at 0.825 V and not at 0.8 V, where power_on_hv has not risen by the time its pin falls again 1.25 us later. Near that level the edges slow down sharply (power_on_hv reaches 90% of vdd 22 ns after its pin at 0.85 V and 100 ns after it at 0.825 V), so the margin to 0.9 V is in vddd, not in time. To see that the sag would catch a late reset, the same point was run with the reset word arriving only at 0.76 V (`--at reset_level=0.76`). All four outputs then kept the word that the logic drove before the sag.

Runs: `signoff sim signoff/sense_channel.toml vddd_detect --at vdd=3.0,3.6 --at temp=-40,105 --at supply_ramp=1u -j 1` on a6e4554, every corner, and `signoff sim signoff/sense_channel.toml vddd_detect --corner slow --at vdd=3.6 --at temp=-40 --at supply_ramp=1u --at reset_level=0.76 -j 1`. The detector's own figures are unchanged from the earlier run above, except detect_absent_ua, a numerical zero of a few pA, which moves with the time points.
