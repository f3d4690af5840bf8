# Clock edge stop at ff_cold with the clock hold

## Failure

With the clock hold in spice/clocks.spice, the offset bench at ff_cold lost mismatch runs to
"Timestep too small ... trouble with node inp": in the clean-clone CI run of the tree with the hold,
samples 3 and 7 of the locked offset row, and in `signoff sim signoff/toubra.toml offset --corner
ff_cold --samples 10` 3 of 10 runs at gain 32, 5 of 10 at gain 8 and 3 of 10 at gain 64. Samples 5, 9
and 10 failed at every gain. Every stop fell 0.3 ns into a rising edge of the bench clock source (5,
55 or 155 us), while only the bench's clock inverter and the first gates of the clocks block were
switching, which is the stop that the note on the corner crossings traced to a bench clock inverter
with too little load.

## What was tried

Each item ran the 11 failing decks (plain ngspice on the decks that signoff sim wrote) to 3 us past
their stop.

| Change | Result |
|---|---|
| the flops of the hold clocked only while hold is high (NAND of clk and hold) | the same stops |
| the reset switches taken out, or their gate tied to vss | stops remain; removing devices also redraws every later device's mismatch, so these runs say little |
| itl4 = 50 or 200, abstol = 0.1 pA | stops remain |
| vntol = 0.1 uV | 4 of 11 still stop |
| bench clock source edges 3 ns instead of 1 ns | 1 of 11 stops, at a new instant |
| chgtol = 1e-16 | all 11 run through; the whole offset bench at ff_cold then took about 24 % more CPU per run |
| 40 fF on clk instead of 20 fF | all 11 run through |

## Cause

The clock hold puts two more gates on clk (the flops' clock gate), which changes the edge that the
bench inverter drives, and the same class of stop came back at ff_cold. As in the note on the
crossings, the mechanism inside ngspice was not traced; the amplifier's own waveforms are quiet at the
stop (inp, ap, an, ph1 and ph2 have not moved).

## Fix

The harness's clock line now carries 40 fF instead of 20 fF, which a route of about 300 um from the
chip's logic has, and clk falls in 0.32 ns at ff_cold. With it all 30 runs of the offset bench at
ff_cold (10 samples at gains 8, 32 and 64) ran through (one signoff sim of the offset bench at
ff_cold, extracted core): offset 2.90, 3.24 and 2.83 uV worst. The flops' clock gate stays, because it
keeps them still at the chop edges in normal operation, but it was not the fix. The whole sign-off runs
after the change are recorded in doc/notes/cpu-time.md.
