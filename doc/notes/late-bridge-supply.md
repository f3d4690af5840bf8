# Bridge supply after the amplifier

The start-up row ramps vdd and the bridge supply together and reads 105 us. We also ran the start-up
bench at tt with the bridge supply and the 2 mV/V imbalance ramped 200 us after vdd (a copy of the deck
with both PWL sources delayed, and the PWL clock of benches/clock.inc).

## Failure

With Cin as 32 unit cells the run stopped with "timestep too small ... trouble with node inp" at the
305 us clock edge (time step 6e-20 s). With Cin as one plate on each side and nothing else changed, the
same copy ran to its stop time. The stop therefore goes with the series resistance of the input
capacitors, but its mechanism in the transient was not traced.

## Slow settling

The run that goes through does not settle. The bridge's common-mode step of 1.65 V reaches xp and xn
through Cin and lifts them from 0.83 V to 2.43 V, and only the pseudo-resistors bring them back down.

| Period from | Output, period mean | v(xp) at the period start |
|---|---|---|
| 205 us | 65 mV | 1.64 V |
| 305 us | 109 mV | 2.33 V |
| 405 us | 137 mV | 2.28 V |
| 505 us | 157 mV | 2.23 V |
| 605 us | 171 mV | 2.20 V |

The settled output is about 211 mV (32 x 6.6 mV). The bench's settling check fails on this run,
because the output still moves over the last three periods. A longer copy holds only to 680 us, where
the listed clock edges end. This case is outside the locked start-up row and is not fixed.
