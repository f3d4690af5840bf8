# Timestep too small at chopper edges

## Failure

The first whole sign-off run lost 19 of 130 chopped runs to "Timestep too small ... trouble with node
inp": 4 of 30 offset samples, 10 of 30 supply samples, 3 of 30 ripple samples and the tt and ff_cold
start-up runs. All but one were at ff_cold. Every failure sat on a rising edge of the bench clock
source (12 at 255 us, 5 at 355 us, one at 55 us), after the circuit had been in periodic steady state
for a few periods. ss_hot never failed, and the gain bench, whose imbalance moves every two periods,
never failed.

## What was tried

Each item was run on the failing decks that the sign-off run left behind.

- Trapezoidal integration, maxord = 1, reltol from 3e-5 to 2e-4, itl4 up to 100, trtol = 20,
  chgtol = 1e-12, minbreak = 1e-11, pivrel = 0.1, KLU, gmin = 1e-10: the same failures, mostly at the
  same instant.
- rshunt, other abstol and vntol, slower phase buffers, NMOS-only or PMOS-only input switches,
  separate phase buffers for the input chopper, one large Cin instead of 32 units, a 1e13 Ohm leak on
  ap/an, a small DC imbalance: each let some cases through and failed others, so none of them is a fix.
- Driving the choppers from ideal phase sources passed every case, and so did giving either the input
  chopper or the rest of the core its own ideal phases.

## Cause

A PULSE source's breakpoints are computed from its delay and period. Gear stops in the first step
after such a breakpoint, and the failure moves with the source's delay (a 5.3 us delay moved it to
55.3 us). The exact mechanism inside ngspice was not found.

## Fix

- The bench clock is a PWL source with every edge listed (benches/clock.inc, written by
  benches/clock_edges.py), so the breakpoints are the times as written.
- The start-up bench ramps the imbalance with a PWL source instead of a B-source that follows the
  bridge supply.

With both, all 8 previously failing offset, supply and ripple decks and the start-up bench at all four
corners ran through. In the last whole sign-off run no chopped run stopped at a chopper edge. Two
offset samples at ff_cold still lost their .op, which is a separate failure with its own note.

Cin has since become one plate per side, which this note's trials had left as no fix for the edges.
With it, none of the 332 chopped and static runs listed in the note on the series resistance of the
input capacitors stopped at a chopper edge.

The stop came back at the crossings (gain at tt_bcs, start-up at tt_wcs and tt_bcs), each a fraction
of a nanosecond into a rising edge of the bench clock source while only the bench's clock inverter was
switching. That inverter drove nothing but the first gates of the clocks block. The harness now puts
20 fF of wire load on clk, as the clock line from the logic has, and no run has stopped at an edge
since. The trials are in the note on the crossings.
With the clock hold of the input reset the stop came back at ff_cold, and the load is now 40 fF (the
note on the clock edge load).
