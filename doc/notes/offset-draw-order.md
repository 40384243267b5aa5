# Offset spread and the netlist's order

With the second gain's cells in the channel, the sampled offsets moved although no device that sets the offset changed: on the extracted core 2.14 mV at typical against 2.20 mV before (30 samples), on the core's schematic 2.73 mV against 3.0 mV (300 samples, mean + 3 sigma), and the model's 30 samples (model_offset) 3.46 mV against 2.51 mV.

- Cause: ngspice hands each instance its mismatch from one fixed-seed sequence in netlist order. The channel now instantiates the switch cell between the network and the core, so the core's devices take other draws from the same seeds, and each set of samples is another set. The model's decks gained instances of their own in the network.
- Check: the 300-sample schematic run with the switch cell moved behind the bias in the channel, on an otherwise identical copy of the tree, gives a sigma of 0.97 mV (mean - 3 sigma -2.89 mV, mean + 3 sigma 2.90 mV), against 0.89 mV with the cell ahead of the core. The order alone moves sigma by 8% with 300 samples, where the standard error of a sigma is about 4%.
- Fix: none. The rows judge whatever set the seeds give, and all of them hold with at least 2.2 mV to spare (3.76 mV in the low gain on the schematic). The datasheet gives both orders' spread beside the figures.

Runs: `signoff sim crossings/channel_crossings.toml offset --schematic --corner typical --samples 300 -j 4`, on the tree of 56b12e3 and on a copy with the instance xselect moved behind xbias in cells/sense_channel.spice.
