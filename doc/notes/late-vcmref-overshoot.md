# Common-mode overshoot after a late vcmref

The start-up bench prints vocm_peak_mv, the output common mode's excursion from vcmref furthest from zero, from the first sample at which the common mode lies within the start-up check's 50 mV band. With vcmref arriving 10 us after a 1 us supply ramp, the last datasheet gave +48 mV at worst, no overshoot beyond the band. With the second gain's cells in place the same point (slow, -40 C) reads +573 mV.

- Cause: the overshoot was there before, and the figure hid it. While vcmref ramps from 0 to 1.5 V in 1 us, the output common mode follows it with the CMFB's pull cut off (cmc at 0.07 V). When the ramp ends, the pull takes about 0.4 us to return, and the common mode rises to about 0.55 V above vcmref before it settles, 1.5 us after vcmref's arrival. In the channel before the second gain the common mode ran 67 mV above vcmref to the end of the ramp, so the figure's window opened only after the overshoot and read +48 mV. Now it runs 33 mV above vcmref at the end of the ramp, inside the band, and the window catches the overshoot.
- Run: the start-up bench at slow, -40 C, `--at supply_ramp=1u --at vcmref_delay=10u`, on the tree of a0078c2 and on the current tree, with cmc and the outputs saved. Both show cmc at 0.07 V from 11.6 to 12.3 us and the common mode at 2.05 to 2.07 V at 12.5 us.
- Fix: none in the circuit, because the start-up row (1.62 us against 20 us) holds and no row judges the excursion. The datasheet states the overshoot and its cause beside the figure. A late vcmref that ramps more slowly than the common-mode loop can follow would not overshoot; that case was not run.
