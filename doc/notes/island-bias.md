# Island bias

The repair below was built and run, and then taken out of the landed design together with the new
keeper (doc/notes/keeper-pseudo-resistor.md). With both, the amplifier's .op no longer resolved on every
mismatch sample: a whole sign-off run lost 1 of 30 offset runs, 4 of 30 supply runs and 2 of 30 ripple
runs at ss_hot and ff_cold, the startup run at ff_cold and the model bench's static deck at ff_cold,
each after gmin stepping failed and ngspice fell back to a transient operating point. A second whole run
with the new keeper and the islands as they were lost offset, supply, ripple and gain runs in the same
way, while the tree with the old keeper lost none, so the keeper is the part that the .op cannot
resolve. The repair below has not been run through a whole sign-off without the new keeper. Its
netlists are in the history of spice/network.spice.

## Droop

The first design put the whole pair across Cfb. fp swings by the output at every chop edge, so the pair
carried the full chopped output and the output drooped through each half period by T/2 over R Cfb,
more with the sinh conduction at large swings. With the low-pass the xp section sees only the triangle
left at the midpoint, whose charge over a half period is close to zero.

| Figure, -2 mV/V, tt, extracted core | Before | After (capacitor between the midpoints) |
|---|---|---|
| output change, 2 us to the end of a half period, gain 32 | -1.12 to -1.15 % | 0.000 to 0.011 % |
| the same, gain 64 | -3.96 to -4.24 % | 0.35 to 0.49 % |
| output change, 5 us to the end of a half period, gain 64 | | 0.06 % |
| gain_db, gain 32 | 30.0664 dB | 30.0692 dB |

At gain 64 the figure from 2 us is not droop. At each edge the feedback chopper moves fp by the output, and
the charge for Cfb and fp's own 100 fF or so comes from the 2 pF outputs, which step by about 85 mV. The
loop then settles with a time constant of 0.55 us at gain 64 (0.25 us at gain 32), which leaves 2.3 mV at
2 us. Read from 5 us the change is 0.27 mV, 0.06 %. The step scales with Cfb plus the parasitics of fp over
the output load, and the settling with the closed-loop bandwidth, so neither the pseudo-resistors nor the
low-pass move it. The gain-64 droop row stays open on that figure (signoff/pending).

## Where the output square wave of the offset runs comes from

The offset runs start from the .op with the choppers static. For an OTA offset and for any DC current into
the islands, the static state is also the chopped equilibrium, in which the output alternates by the OTA's
offset times one plus that current times the pseudo-resistance. The runs showed neither. We ran three
mismatch samples at tt for 3 ms of chopping from the .op, bridge balanced, on the first design and on the
design with the low-pass (build/scratch decks, not kept):

| Sample | OTA offset (static .op) | Half-period difference, first period | After 3 ms | Heading for |
|---|---|---|---|---|
| 1 | 0.08 mV | +0.108 mV | +0.004 mV | about 0.16 mV, twice the offset |
| 2 | -0.42 mV | +0.146 mV | -0.482 mV | -0.83 mV |
| 3 | 1.31 mV | -1.981 mV | -2.545 mV | -2.62 mV |

The square wave moves over milliseconds towards twice the OTA's offset, the output half-period difference of
an offset that leaves the output chopper with gain one. The .op therefore does not leave the islands in
their DC solution. The same samples held static for 20 ms after the .op moved xp - fp by up to 0.28 mV,
and an .op at reltol = 1e-5 moved xn - fn by up to 0.18 mV against the one at 1e-4 (reltol = 1e-6 did not
converge). ngspice stops the .op once the node updates fall under reltol |V| + vntol, 165 uV at 1.65 V, and
at a 10 GOhm node that is tens of femtoamperes through the pseudo-resistor that no device supplies. That
error is held by the islands as charge and relaxes over R Cfb, so the output fundamental that the offset
runs read (output_ripple_mismatch, output_ripple_bound) is mostly the .op's error and changes from sample
to sample with anything that changes the .op's path, including the low-pass capacitor: over the ten
samples at tt it went from 0.16 to 4.98 mV to 0.15 to 5.86 mV, five samples up and five down. It grows
with the pseudo-resistance because the same voltage error needs a current ten times smaller. After a reset
the islands start with no difference, which is a real state, and the square wave then starts at the OTA's
offset over beta (ripple_after_reset) and relaxes towards the same equilibrium.

No physical DC current into the islands was needed to explain these runs, and none was found: the hv
models carry no gate current, and a charge pumped by the pseudo-resistors at the chop edges would move the
equilibrium, not make the square wave relax towards twice the OTA's offset. The runs do not rule out a
current of a few femtoamperes.

## Reset and the bridge's common mode

While hold is high both Cin plates on the bridge side are tied to inp instead of vcm. The islands are then
released at the bridge's own common mode, within half the imbalance, and take no common-mode step when the
input chopper reconnects. With the bridge on its own 2.5 V supply (1.25 V common mode against 1.65 V), the
islands' common mode sat 0.35 V low after a reset on the first design and its sinh conduction left a
sawtooth; now it stays at vcm and the output settles in 75.5 us at tt, as with the bridge at vdd/2.

Tying the plates to inp means that the bridge's own steps during a reset (switched off and on again) pull
on vcm through 16 pF of Cin, by up to 1.3 V, and vcm, the tap of a 320 kOhm divider with 3.9 pF, recovers
with a time constant of about 6 us at tt. We first made the divider stiffer. Four 80 kOhm segments still
left vcm 2.1 mV off when rst fell 11 us after the bridge, and four 60 kOhm segments brought it within
0.3 mV at tt, but with either the amplifier's .op no longer resolved on most mismatch samples at ss_hot
(6 of the 30 offset runs, 11 of the 30 supply runs and 9 of the 30 ripple runs lost in a whole sign-off
run, most of them at ss_hot) and
in the model's static deck at tt, while the same netlist with the 320 kOhm divider resolved every one. The
divider is therefore unchanged, and the reset bench lets rst fall 111 us after the bridge is on, where vcm
is back within 0.04 mV at tt and ss_cold. The datasheet asks for that delay. The midpoints are reset to
vcm with the islands. Without that, each midpoint kept the output common mode of the last measurement,
the xp sections carried the difference to vcm after the release, and offset_reset rose to 15.2 uV at tt.

| Figure, tt | First design | Now |
|---|---|---|
| reset_settle, bridge at vdd/2 | 75.5 us | 75.5 us |
| reset_settle, bridge on 2.5 V | not settled, 1.12 mV over the last three periods | 75.5 us |
| offset_reset, five samples | 0.23 to 7.66 uV | 1.36 to 2.94 uV |
| startup | 105 us | 105 us |

Two other forms of the low-pass failed on the way:

- One capacitor from each midpoint to vss settled the droop as well, but on a supply ramp the midpoints
  started from 0 V and took milliseconds to charge through the fp sections, so the startup run had not
  settled after 600 us.
- One 500 fF capacitor between middle_p and middle_n filtered the difference alike and fixed the
  start-up, but the amplifier's .op no longer resolved at ss_hot at gains 8 and 16 (gmin and source
  stepping failed), while the same netlist without that capacitor resolved. Returning the capacitors to
  vcm fixed both.

## Attempts on the droop rows

The droop rows read the output from 2 us after each clk edge to the end of the half period, at
-2 mV/V. Three forms of the islands' bias were run (gain bench, extracted core):

| Attempt | droop, gain 32 | droop_g64 | Run |
|---|---|---|---|
| first design, pair across Cfb | 1.15 % at tt | 4.09 % at tt | gain bench at tt on the landed tree |
| 500 fF between the midpoints | 0.019 % at tt, 0.135 % at ss_hot | 0.57 % at tt, 1.41 % at ss_hot | signoff sim gain at tt and ss_hot |
| 1 pF from each midpoint to vcm | DROOP_TT at tt, DROOP_SSHOT at ss_hot | DROOP64_TT at tt, DROOP64_SSHOT at ss_hot | whole sign-off run |

From the second attempt on, what the rows read is the loop settling from the step that each edge puts on
the outputs, not droop: 0.23 mV of the 192 mV output is left at 2 us at ss_hot at gain 32 and 2.3 mV of
421 mV at tt at gain 64, while from 5 us to the end of the half period the output moves by 0.013 mV and
0.27 mV. The step is the charge for Cfb and fp's parasitics that the feedback chopper draws from the
2 pF outputs when it swaps them, and it settles with the closed loop, 0.35 us at ss_hot at gain 32 and
0.55 us at tt at gain 64. Meeting the rows as written takes a closed loop about 1.5 times faster at
gain 64 (more tail current in the OTA) or a smaller step, which this repair does not change, so the
three rows stay in signoff/pending.
