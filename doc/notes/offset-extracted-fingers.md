# Offset lower on the extracted core than on the schematic

With the core extracted from its layout, the offset row reads 2.00 mV (mean and 3 sigma of 30 samples at typical), against 3.40 mV with the core's schematic. Every other row agrees within a fraction of its margin.

- Cause: the kit's mismatch model draws a fixed width and length error (3 nm each, whatever the size) once for every device instance, besides the threshold term that scales with the gate area. The schematic has one instance for each multi-finger device, so the quad, lift and shift each get one length error of 0.3% at L = 1 um. The extracted netlist has one instance for every finger (615 in all), so those errors average over the fingers. The threshold term is the same in both.
- Fix: none in the design. The specification holds the offset on the schematic, so the README quotes the schematic figure beside the extracted one, and the 300-sample run in `make crossings` is taken on the core's schematic as well. The signoff rows run on the extracted core and pass with either figure.

Runs: `signoff run signoff/sense_channel.toml` (extracted core) and `signoff sim signoff/sense_channel.toml offset noise supply --schematic` (schematic core, 30 samples at every corner: 3.40 mV at typical and at most 3.45 mV at fast).
