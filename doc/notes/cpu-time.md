# CPU time

The figures come from the last `make signoff` on this machine (8 cores, all of them busy), with the
core simulated from its merged extraction, read as the time from each run's deck to its log. Every
ngspice run uses one thread, so a run's wall time is close to its CPU time.

| Bench | One run | Runs in the sign-off | Total |
|---|---|---|---|
| gain | 40 s | 4 corners | 160 s |
| bandwidth | 9 s | 4 corners | 35 s |
| offset | 31 s (mean of the samples) | 30 samples | 917 s |
| supply | 56 s (mean of the samples, two runs each) | 30 samples | 1673 s |
| ripple | 64 s (mean of the samples) | 30 samples | 1923 s |
| noise | 8 s | 4 corners | 31 s |
| power | 18 s | tt | 18 s |
| ota | 6 s | ss_hot | 6 s |
| loop | 18 s | 4 corners | 72 s |
| startup | 36 s | 4 corners | 145 s |
| model | 114 to 130 s (block decks, the gain run and an 11 s Verilator build) | 4 corners | 487 s |

The table above is from the `make signoff` before the model bench was added, except its model row.
With the model bench and the second circuit fault, signoff/toubra.toml took 916 s for its rows and 69 s
for the two planted faults, and signoff/core.toml 15 s for its rows and 9 s for its fault. That
`make signoff` took 16 min 54 s of wall time and 101 min of CPU time, with one more ngspice run of
another job beside it for most of that time. The one before the model took 11 min 55 s and 84 min. `make layout` takes about 2 s, the kit's DRC 7 to 11 s, LVS 2 s,
and `make pex` 3 to 4 s.

## Extraction and CI time

Magic writes a device for every gate finger, 206 devices for the core's 66. Simulated as it is, one
gain run at tt took 76 s against 47 s on the schematic. `make pex` merges the parallel fingers (168 into 55
devices, the 20 dummies dropped) and joins the keeper resistor's 34 drawn segments, so the amplifier
is again near the schematic's size: 83 min of CPU for the rows, against 83 min on the schematic
before the core was drawn. The supply bench's second operating point is paid by stopping its 3.2 V
run before the imbalance step.

A clean-clone `.ci/run` of the final tree (empty HOME, CI=true, 8 cores) took 18 min 9 s of wall time
and 117 min of CPU time: the tests (64 s),
`make layout pex`, signoff/core.toml and signoff/toubra.toml with the model bench and both circuit
faults. On a 2-core machine that is about an hour, inside the 120 minutes that CI has. The ripple
bench remains the largest cost, because its 20 ns maximum step for the 420 kHz ripple holds over all
10 chop periods. The last clean-clone run, in a temporary folder with nothing beside it (so signoff
had no locked limits to compare and marked that check not applicable), took 15 min 35 s and 99 min
with the machine otherwise idle. An earlier clean-clone run, before the model, took 12 min 29 s and
88 min.

In the same clone, `make model CORNER=tt JOBS=8` took 4 min 41 s of wall time and 11 min of CPU time:
the model bench (about 2 min), three ripple runs, nine duty runs and 17 s of model records.
`make budget` then printed at once from those runs, and `make datasheet JOBS=8` took 16 min 44 s of
wall time and 59 min of CPU time, most of it the 100 offset samples at ff_cold on the extracted core
(2.97 uV worst, none lost) and the two recovery runs, which a clean tree lacks.
