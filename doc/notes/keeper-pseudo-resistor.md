# Keeper into ctrl through a pseudo-resistor

This keeper was built and signed off in the core's own configuration, and then taken out of the landed
design. In a whole sign-off run with it (and the islands as they were), the amplifier's .op fell back
to a transient on mismatch samples and was lost: offset at ff_cold samples 1, 6 and 8, supply at tt,
ss_hot and ff_cold, ripple at ff_cold, the gain run at ff_cold and the model's static deck at ff_cold,
while the same tree with the 10 MOhm keeper lost none of the offset, supply, ripple and gain runs. The
cause is not traced; the weak path into ctrl leaves ctrl a node of about 10 GOhm at DC, which the .op
has to resolve through the keeper's exponential devices. The netlist and layout are in the history of
spice/core.spice and layout/core.tcl.

## Failure

The keeper drove ctrl from a diode through a 10 MOhm rhigh resistor, about 100 nS against the 2 nS
(20 kHz x 100 fF) of the switched Cs, so the keeper and not the SC branch set the DC common mode
while clocking. Its two PMOS pairs shared one tail each and had no degeneration, so they were linear
over a few tens of mV only. On the extracted core at tt the output common mode moved from 11.4 mV
below vcm in the balanced period to 65.1 mV below it at -2 mV/V at gain 64 (each output about
211 mV from vcm), and sat 17.9 mV below vcm at gain 32.

A DC sweep of the old keeper alone shows why. Its gain from the output common mode to kout falls from
1.6 with the outputs together to 0.05 to 0.33 with them 0.211 V apart (0.003 to 0.07 at 0.3 V), so at
full scale of gain 64 it no longer sensed the common mode but still held ctrl.

## Design

- Each keeper pair has a tail per side (1.25 uA) and a 300 kOhm rhigh resistor between the two
  sources, which carries the whole tail current only at about 0.37 V of difference.
- A mirror subtracts the output-side drains from the vcm-side drains, and the difference meets a
  light diode (0.63 uA at the sink's current density) beside a 0.63 uA standing current, so kout
  sits near vbn with the outputs at vcm and the keeper keeps a gain of 2.2 to 3.8.
- kout reaches ctrl through two PMOS (0.65 um by 10 um) in series with their wells on kout and their
  gates one replica Vsg below vbn. The replica (200 um by 0.45 um, 80 nA) hangs from a follower and an
  equal diode on vbn, as in the network, and every current of that bias is a whole number of one P
  unit, so the follower and the level diode carry exactly the same current.

## Figures

Keeper gain from a DC sweep of the keeper alone (outputs apart by twice the swing, common mode moved
by 10 mV):

| Corner | Outputs together | Swing 0.211 V | Swing 0.3 V |
|---|---|---|---|
| tt | 3.15 | 3.06 | 2.95 |
| ss_hot | 3.28 | 3.20 | 3.11 |
| ss_cold | 2.18 | 2.16 | 2.13 |
| ff_cold | 3.12 | 3.02 | 2.86 |

Conductance of the two PMOS into ctrl, with kout at vbn (in the amplifier kout sits 6 to 13 mV below
vbn, which lowers it by about a third):

| Corner | At 0 V | ctrl 10 mV above kout | f Cs against it |
|---|---|---|---|
| tt | 75 pS | 89 pS | 27 |
| ss_hot | 120 pS | 140 pS | 17 |
| ss_cold | 74 pS | 94 pS | 27 |
| ff_cold | 31 pS | 39 pS | 65 |

Output common mode at .op on the schematic core (ota bench): -13.3 mV (tt), -12.9 mV (ss_hot),
-20.5 mV (ss_cold), -13.5 mV (ff_cold).

## Operating point

Two forms of the bias left the amplifier's .op unresolved at every corner (dynamic and true gmin
stepping and source stepping all failed, and ngspice fell back to a transient operating point):

- the replica hanging from kout itself, with or without a follower,
- the same chain with the replica current or the series length such that it fell below about 20 pS
  at ff_cold.

The same chain converged at once with its gate held by an ideal source at the replica's voltage, and
with a 100 GOhm resistor beside it, so the solver needs ctrl to keep a DC path while the bias network
is being stepped. Taking the level from vbn, which does not move with the common-mode loop, resolves
the .op at all four corners. With a plain 10 GOhm resistor in place of the chain the .op also
converged, which is how the cause was found.
