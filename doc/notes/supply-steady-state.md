# Supply row in two steady states

## Failure

The first supply bench stepped vdd and the bridge supply from 3.2 V to 3.3 V inside one run and
averaged two periods later. The xp/xn common mode follows fp through the pseudo-resistors with a time
constant near 10 GOhm x 9 pF, about 0.1 s, so the 3.3 V periods were read with the input common mode
still where the 3.2 V operating point had left it. The row compares two steady states, and the bench
measured neither.

## Fix

benches/supply.sp now runs each supply from its own operating point in one deck (`alterparam vdd`,
then `reset` and a transient), so every node, xp/xn included, starts at its DC for that supply and
the sample keeps its mismatch across both runs. Only the 3.3 V run steps the imbalance in for the gain.
toubra.post checks that each run sat at its supply and takes the figure as the magnitude of the
difference of the two signed, input-referred means, per sample. The tests include a falling offset and
one that changes sign (+15 uV to -15 uV gives 30 uV).

## Runs

`signoff sim signoff/toubra.toml supply --corner tt --samples 2` on the schematic:

| Bench | Sample 1 and 2, worst change |
|---|---|
| one run, vdd stepped | 0.036 uV |
| two operating points | 0.18 uV |

Both are far below the 10 uV limit. The stepped run read low because the input common mode had not
moved. A run takes about 46 s, as before, because the 3.2 V run stops before the imbalance step.
