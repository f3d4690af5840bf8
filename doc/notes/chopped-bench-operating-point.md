# Operating point of the chopped benches

## Failure

With the final network, the .op of ripple at ff_cold, mismatch sample 9, failed (dynamic gmin,
true gmin and source stepping all failed, then the transient .op stopped with "timestep too small").
The same deck had passed its .op in the sign-off run before, and adding or removing a .nodeset line
or the noopiter option flipped the outcome either way.

## Cause

The whole amplifier's .op is solved through a DC loop that closes over the pseudo-resistors, whose
tracking bias runs at nA, and the solver reaches it only through gmin stepping. That path is sensitive
to the last digits of the netlist. The static benches (bandwidth, noise, ota, loop) need the .op too
and converged at every corner in every sign-off run, but the 90 mismatch transients give the solver
90 more chances to miss.

## What was tried

Starting every chopped bench with `uic` from zero and ramping the supplies, iref and the bridge up in
10 us, as the start-up bench does, removes the .op from the chopped runs. The nominal offset floor
at tt fell to 0.0005 uV, but the next sign-off run lost 4 of 90 mismatch transients to "timestep too
small" at about 2 us into the ramp, where most devices sit near threshold.

## Fix

The chopped benches take the .op again, with the bridge balanced, and start the floating inputs
(xp, xn), the feedback nodes (fp, fn) and the outputs at mid-rail with a .nodeset. With it the failing
sample converged, but the last whole sign-off run lost the .op of two other samples (offset at
ff_cold, samples 9 and 10). The offset row was put in signoff/pending for them. The 28 samples that ran
read at most 3.15 uV. The two lost samples give no figure.

The two lost samples came from the 55 mOhm series resistors of the 32 Cin unit cells, which left the
.op unable to resolve xp. Cin is now one plate on each side, and 100 offset samples at ff_cold ran
with none lost. The cause, the fix and the runs are in the note on the series resistance of the input
capacitors. The .nodeset stays in the chopped benches.
