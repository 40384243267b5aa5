# Headroom margin read 0 for a failure inside the range

A gain that had already fallen 0.5% inside the input common-mode range gave a headroom margin of 0 instead of a negative figure.

- Cause: the search for the first failing point started at the range end and clipped its result at zero.
- Fix: `measure.headroom_margin` reports the distance with its sign, so a failure inside the range gives a negative margin, and it raises when the gain fails at every point. A test covers both.
