# Common-mode loop margin thin with a plain bypass

With 0.4 pF across each 2 Mohm sense resistor, the common-mode loop on a stand-in output stage had 58 degrees at slow, -40 C, and 51 degrees with a cmc mirror four times slower.

- Cause: the bypass passed the output common mode to the pair at full gain at high frequency, so the loop crossed over where the cmc mirror pole already bites.
- Fix: 0.15 pF bypass capacitors and 0.29 pF from the sense node to ground, which halves the high-frequency gain and keeps the full DC gain. The margin is 70 to 74 degrees on the stand-in. The bypass cannot be dropped: without it the margin with the core is 10.6 degrees.
- Side effect: in a recovery from a rail the sense node lags the outputs, which overshoot to 2.4 to 2.8 V on the stand-in and settle within 2.5 us.

Run: `signoff sim` at the slow corner on the same scratch stand-in testbench of sense_cmfb, loop broken at cmc with the DC point kept; the 10.6 degree figure is from `signoff sim signoff/sense_channel.toml loop` on a scratch copy of the channel without the bypass capacitors. Neither testbench is kept in the repository.
