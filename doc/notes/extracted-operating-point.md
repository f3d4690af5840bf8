# Operating point of the extracted core

## Failure

With the single-plate Cin, the first whole sign-off run on the extracted core lost one of 30 supply
samples: the 3.3 V .op of ss_hot sample 8 failed in gmin and source stepping, and the transient .op
stopped with "timestep too small ... trouble with node inp". The same sample converged on the
schematic, and so did its 3.2 V .op on the extraction. A plain .op at 3.3 V on the deck that signoff
wrote failed too, with no run before it, so neither alterparam nor reset is involved. When the
transient .op gave up, every node was NaN, and the first NaN in the core was net_n7_7_25, a node
between two of the keeper resistor's drawn segments.

## Cause

layout/core.tcl draws the 10 MOhm keeper resistor XRK as 34 rhigh segments of 100 um in series, and
Magic's extraction keeps them apart, so the core carried 33 nodes that nothing but two r3_cmc
resistors (and their wiring capacitance) touches. They have no counterpart in the schematic, which
holds XRK as one device. The Newton iterations were not traced, so the cause rests on the runs below.

## Fix

toubra.merge joins each chain of rhigh segments whose inner nodes touch nothing else into one device of
the summed length, as in the schematic, and moves the inner nodes' capacitors to the nearer end of the
chain. The merged netlist keeps 4088.6 fF of Magic's 4089.5 fF; the rest were capacitors between two
inner nodes, which vanish when the chain is joined. The 66 contact heads that the segments add hold
about 11 kOhm, 0.1 % of the resistor.

## Runs

| Run | Samples | Lost |
|---|---|---|
| supply in `signoff run signoff/toubra.toml`, segments kept | 30 | 1 (ss_hot sample 8) |
| `signoff sim signoff/toubra.toml supply --corner ss_hot --samples 10 --schematic` | 10 | 0 |
| the same without `--schematic`, segments joined | 10 | 0 |

## Monte Carlo on the extracted core

With the chain joined, on 8 cores:

| Command | Samples | Lost | Worst | Wall, CPU |
|---|---|---|---|---|
| `make mc BENCH=offset CORNER=ff_cold N=100 VIEW=extracted JOBS=8` | 100 | 0 | 2.97 uV, sample 55 | 6 min 30 s, 49 min |
| `make mc BENCH=supply CORNER=ff_cold N=30 VIEW=extracted JOBS=8` | 30 | 0 | 0.036 uV, sample 21 | 3 min 29 s, 25 min |

The same offset record on the schematic read 2.73 uV at sample 73 with none lost (note on the series
resistance of the input capacitors). The extraction draws its mismatch per merged device, so its
samples are other draws than the schematic's, and the worst figures are not expected to agree.
Before the chain was joined, the same two records ran with none lost too (3.18 uV at sample 5, and
0.069 uV at sample 29), so the lost sample of the sign-off run was the only one seen.
