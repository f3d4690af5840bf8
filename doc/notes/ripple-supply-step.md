# Ripple deck stopped at a supply step

With the ripple deck cut to six periods, the ripple switched on, from 0 deg to 90 deg and off at
exactly the period boundaries, which are clk edges. In the whole sign-off run of signoff/toubra.toml
at that commit, ff_cold mismatch sample 3 stopped with "timestep too small" at node inp at 105 us,
where the ripple started on a clk edge. The ten-period deck had the same coincidence at 205 us and
had passed.

The ripple now switches 1 us before each boundary, off the clk edges, and the imbalance step for the
gain stays on its own boundary. ff_cold samples 1 to 3 and tt samples 1 to 3 ran (signoff sim, extracted
core). The figures moved by at most 0.042 uV against the ten-period deck on the same tt samples, inside
the 0.05 uV allowed for a cheaper deck, and 0.028 uV was the largest shift.
