# power_on after a loss of supply_good

sense_gain_ctrl takes supply_good, the radio's power-good of vdd, through two flip-flops and gates the synchronised enable_req with it. A loss of vdd thus looks to the sequence like a request to power down. While supply_good is low, power_on and ready must be low, ready must fall within three clocks of its falling, and each return with enable_req high must start the power-up afresh with its full STARTUP_CYCLES (the plan, section Power-down, "Supply good").

## Failure

In the first cut the loss went through the ordinary shut-down: ready fell on the clock that saw the synchronised supply_good low, and power_on one clock later. ready met its three clocks, but power_on stayed high for one clock with the synchronised supply_good already low. The logic bench's reference model, which holds power_on low whenever the sequence sees supply_good low, reported `power_on 1, model 0` on the first dip, and so did the bench's own property on the sampled input (449 failures in all). The shut-down clock exists so that the ADC never samples a channel that is shutting down while ready is high, and a loss of vdd gives nothing to protect, because the channel is already losing its supply.

## Fix

power_on now clears on the same clock as ready when the synchronised supply_good is low. The shut-down's flip-flop is still set on that clock, so power_on stays low for the next clock as well and a one-sample dip restarts the power-up one clock later, as a one-sample low of enable_req does. ready follows a rising supply_good by at most STARTUP_CYCLES + 4 clocks (19.70 us at 390), the same bound as for enable_req.

The logic bench now covers supply_good in every state of the sequence and meets it with 0 failures, and the planted fault `supply_good_ignored` reports 11311 failures.

Runs: `signoff sim signoff/sense_channel.toml logic --corner typical` on this tree, and the same on a copy with the first cut's RTL.
