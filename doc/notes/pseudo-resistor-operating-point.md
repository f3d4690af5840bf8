# Pseudo-resistor and the operating point

## Failure

The first network used the usual pseudo-resistor, two PMOS in series with gate, source and well on a
floating midpoint. Its resistance is 6 GOhm at 85 C (tt) but 3e11 Ohm at 27 C and 1e14 to 1e15 Ohm at
-40 C. With it the .op of the whole amplifier did not converge even at tt (gmin and source stepping
failed, then the transient .op stopped with "timestep too small"). At -40 C the midpoints have no
conductance the solver can see, and the real circuit would need about 30 minutes to bring xp/xn to
their DC.

## Cause

The amplifier closes its DC loop through the pseudo-resistors (xp follows fp). Cin was then 32 unit
cells, whose 33 cap_cmim units on each of xp and xn put about 600 S of 55 mOhm series resistors on that
node, so a 3e-12 S element next to them is below what Newton can resolve, and the leakage-only element
varies by four decades over temperature. Even the 1e-10 S of the biased element was resolved only to
millivolts there, which later lost two offset samples. Cin is now one plate on each side (note on the
series resistance of the input capacitors).

## Fix

- Each pseudo-resistor is two sections in series whose gates are biased one replica Vsg below their own
  terminals. The replica carries 9.3 nA mirrored from vbn, so the element stays between 7 and 16 GOhm
  over tt, ss and ff at -40, 27 and 85 C. The network gained the vbn pin for it and draws 176 nA at tt.
- The benches add `itl1=500 itl2=500` to the options. With them the .op converges at all four corners.
- A plain 10 GOhm resistor in the same place converged at once, which is how the cause was found.

The element's small-signal resistance falls to 0.8 to 4 GOhm at 0.2 V across, below the 3 GOhm aim of
the plan at the edge of that range. The chop swing on fp stays under 0.15 V per side at full scale.
