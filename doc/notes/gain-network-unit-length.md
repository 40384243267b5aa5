# Gain network unit 0.4% long

The first rppd unit was drawn at l = 77.42 um and measured 10.04 kohm at typical, 0.4% above the 10 kohm target.

- Cause: the 35 ohm head resistance of the kit's rppd model was subtracted with a slip in the arithmetic, so the body was sized for the wrong remainder.
- Fix: the unit was measured alone in ngspice at typical and resized to l = 77.11 um, which gives 9.9995 kohm. The Rf/Rin ratio is 10.00002 at typical, slow (res_wcs) and fast (res_bcs), because the head resistance scales with the unit count.

Run: ngspice on a scratch deck of one rppd unit and of sense_gain_network at typical, res_wcs and res_bcs; the deck is not kept in the repository.
