# Output common mode within each chop period

The second Cs bank below was part of the keeper change that was taken out of the landed design
(doc/notes/keeper-pseudo-resistor.md). The mechanism stands, and the landed core still has one bank.

## Failure

On the extracted core at tt, gain 32, the output common mode stepped at every clk edge and then
recovered over about 10 us. In the gain bench's period at -2 mV/V (155 to 205 us) it swung 35.1 mV
peak to peak from 2 us after each edge and 55.2 mV with the edges, and its mean sat 17.9 mV below
vcm. The schematic core showed the same shape with 22.8 mV from 2 us after each edge.

## Cause

The steps come from the ctrl-side switches of the SC CMFB (XMS6 and XMS8), which move only at the ph2
edges. When ph2 falls they release their channel charge onto ctrl. The CM loop brings ctrl back to
the gate voltage that the sinks need by moving the outputs, so the charge stays on Cc and the output
common mode rises by about Q/(2 Cc) for the whole of phase 1. When ph2 rises the switches take the
charge back and the common mode falls for phase 2. The output chopper's quads are not involved. With a
single bank the common mode is therefore a square wave at the chop frequency, and the 10 MOhm keeper
(pole near 16 kHz) pulled each step back over about 10 us, which gave the jump and recovery seen.

Scratch copies of the gain bench on the schematic core at tt, period 155 to 205 us, each with the old
keeper resistor replaced by 10 GOhm so that nothing pulls the steps back:

| Change | Common mode against vcm | Peak to peak from 2 us after each edge |
|---|---|---|
| none | +8 mV in phase 1, -15 mV in phase 2 | 22.0 mV |
| XMS6 and XMS8 ideal switches | | 4.9 mV |
| XMS5 to XMS8 ideal switches | | 0.54 mV |
| every CMFB switch ideal | -10.1 mV | 0.06 mV |
| second Cs bank on the other phase, real switches | -10.2 mV | 0.045 mV |

The step follows the ph2 switches alone, mostly those on ctrl, and a second bank removes it.

## Fix

The SC CMFB now has two equal Cs banks. One is on the outputs and ctrl while the other is refreshed
from vcm and vbn, and they change places at every clk edge. Each edge then opens one pair of ctrl
switches and closes the other, so both phases see the same charge and the common mode no longer
differs between them. Every edge still leaves a spike that settles within 2 us.

With the two banks and the degenerated keeper the swing from 2 us after each edge fell to 0.37 mV
(gain 32) and 0.41 mV (gain 64) on the schematic core at tt, and the common mode moved by 0.36 mV
between the balanced period and -2 mV/V at gain 64.
