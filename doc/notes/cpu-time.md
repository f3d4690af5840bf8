# CPU time

## Leaner hold, shorter decks and the new keeper

Three changes were tried to pay for the new rows, and the second one landed:

- A clock hold of 19 devices instead of 62 (doc/notes/clock-hold.md), taken out again because runs stopped
  or lost their .op with it. One gain run
  at tt took 47.7 s of CPU instead of 56.5 s (three alternating runs each, the machine otherwise idle),
  16 % less, all of it device evaluation: the Newton iterations and time points were the same within
  0.1 %. The earlier estimate of a quarter of every transient was not borne out.
- The offset, supply and ripple decks step the imbalance in 1 us into the period that they read for the
  gain, instead of skipping a whole period after the step, so each is one period shorter (155, 155 and
  255 us). The gain is the ratio of the output and EMF means over the same window, so only the output's
  settling after the step reaches it. On the same five mismatch samples at tt (signoff sim of the old and
  new decks, extracted core, with the islands' low-pass of doc/notes/island-bias.md in the netlist) the
  offset moved by at most 0.0023 uV, the supply change by at most 0.00001 uV and the ripple shift by at
  most 0.000003 uV, against a twentieth of their margins of 2.3, 0.5 and 1 uV. The five runs of each
  bench took 157 against 195 s (offset), 206 against 213 s (supply) and 176 against 188 s (ripple) of
  wall time on a loaded machine.
- A longer start-up deck with a coarser step saved nothing: at 100 ns instead of 50 ns the startup run
  cost the same per microsecond, because the chop edges set the step, so it was left as it was.

The new rows add one reset run (reset_settle_cm), two track runs and two longer periods for
gain_change. A clean-clone `.ci/run` of the tree with the 19-device hold, on 2026-12-23 (empty HOME,
CI=true, shared/ beside the clone, the machine otherwise idle), took 15 min 37 s of wall time and
93.8 CPU-minutes (user 5576 s, system 50 s), 349 tests; signoff/core.toml passed and
signoff/toubra.toml failed on the startup and model runs named in doc/notes/clock-hold.md.

A clean-clone `.ci/run` of the landed tree (the circuit of 2026-12-22 with the shorter decks and the
new rows), on 2026-12-23 under the same conditions, took 19 min 47 s of wall time and 126.4 CPU-minutes
(user 7526 s, system 58 s), 349 tests, signoff/core.toml SIGNOFF PASS and signoff/toubra.toml SIGNOFF
OPEN with the rows of signoff/pending. That is over the 120 CPU-minutes that CI must stay under on this
machine and over the 100 that the repair was to reach. The runs of 2026-12-22 of nearly the same work
read 96 to 121 CPU-minutes, so the new track and reset runs and the machine's spread are both in it. The
19-device hold, which would have saved about 16 % of every transient, is out (doc/notes/clock-hold.md).

## Gain settings and input reset

Each figure is the CPU time of the runs of one bench in a whole `signoff run` on this machine, read as
the time from each run's deck to its log (every ngspice run uses one thread, and signoff kept all 8
cores busy), and each configuration's total is the user and system time of its `signoff run`. The
three runs, all on 2026-12-22 and on the extracted core:

- before: the tree before the gain settings and the reset (build/signoff in a worktree of that commit);
- modes: the tree with the gain settings, the reset and its hold-driven switches, before the cuts below;
- after: the same with the ripple and supply decks' coarser steps (make signoff, build/signoff/toubra).

| Bench (rows) | Runs | Before | Modes | After |
|---|---|---|---|---|
| gain (function_tt, function, gain) | 4 | 143 s | 248 s | 262 s |
| gain at 8, 16, 64 (gain_g8, gain_g16, gain_g64 stopped at 405 us; function_g64 whole) | 7 | | 357 s | 430 s |
| bandwidth | 4 + 1 at gain 64 | 31 s | 67 s | 78 s |
| offset | 30 | 807 s | 930 s | 1014 s |
| offset at 8 and 64 (offset_g8, offset_g64, and the two reported ripple rows with no runs of their own) | 10 | | 304 s | 299 s |
| supply | 30 | 1464 s | 1698 s | 1249 s |
| ripple | 30 | 1830 s | 1998 s | 1118 s |
| noise | 4 + 4 at gain 8 | 45 s | 174 s | 156 s |
| power | 1 | 17 s | 28 s | 30 s |
| ota | 1 | 6 s | 11 s | 10 s |
| loop | 4 + 4 at gain 8 | 70 s | 277 s | 286 s |
| startup | 4 | 136 s | 261 s | 276 s |
| model (4 corners, and tt at 8 and 64) | 16 + 8 | 289 s | 819 s | 926 s |
| reset (reset_settle, offset_reset, gain_change) | 8 | | 264 s | 257 s |
| faults (function_tt, ota_gain, gain_g16 at two corners) | 4 | 46 s | 185 s | 182 s |
| signoff/toubra.toml, whole | | 82.5 min, 11 min 33 s wall | 129.0 min, 18 min 10 s wall | 111.6 min, 16 min 22 s wall |
| signoff/core.toml, whole | | 0.55 min | 0.78 min | 0.75 min |

Every bench of the amplifier costs more per run than before, by 1.1 to 2 times, because the clock
driver's hold (62 devices), the banks and reset switches of the network (31) and the decoder (16)
are simulated in every run: a 155 us gain run at tt took 20.6 s of CPU as it is, 15.7 s with the
clock driver before the hold and 17.6 s with the network before the banks and switches (one run
each, the machine otherwise idle). The ripple bench and the supply bench, whose figures lie more
than a hundredfold under their limits (0.047 uV against 20 uV, 0.070 uV against 10 uV), now take a
coarser maximum step: 24 points per ripple period (99 ns at 420 kHz) instead of 20 ns, and 200 ns
instead of 50 ns in the supply bench, whose supplies are DC. Over the 30 samples of each bench the
figures moved by at most 0.012 uV (ripple) and 0.021 uV (offset_supply), against the 0.05 uV
allowed; every other figure of the two runs is the same to the last digit. The model bench then
also stopped its transistor gain run after period 7, the last period that it reads, which the
clean-clone run below has and the after run has not; every figure of the two is the same to the
last digit.

A clean-clone `.ci/run` of that tree (empty HOME, CI=true, 8 cores, the machine otherwise idle)
took 15 min 16 s of wall time and 96.3 min of CPU time (user 5734 s, system 44 s): the 302 tests
(76 s), `make layout pex`, signoff/core.toml and signoff/toubra.toml, both SIGNOFF PASS. Its runs of
the amplifier's configuration summed to 92.6 min by the measure of the table (ripple 1001 s, supply
1086 s, offset 843 s, model 680 s with the settings). A second clean-clone `.ci/run`, of the next
commit, whose decks, netlists and figures are the same (only the datasheet generator, its tests and
the documents changed; every one of the 259 sign-off figures equal to the last digit), took 18 min
42 s of wall time and 121.0 min of CPU time (user 7206 s, system 53 s), 307 tests, both SIGNOFF PASS.
Its runs summed to 116.7 min: every bench took about 1.25 times as long per run (startup 88 s
against 58 s), with nothing else running on the machine. A third clean-clone `.ci/run`, of the commit
after that (the datasheet generator reads the reset records once, and the README's mode rows name
their view), cloned into a temporary folder with nothing beside it and run as `HOME=$(mktemp -d)
bash .ci/run` under /usr/bin/time, took 17 min 42 s of wall time and 112.9 min of CPU time (user
6721 s, system 52 s), 307 tests, both configurations SIGNOFF PASS, with the same 259 figures. With
no locked file beside the clone, signoff marked its lock check not applicable. The same work
therefore measured 96, 113 and 121 CPU-minutes on this machine, so the 120-minute budget holds in
two of three runs and has no margin. The largest single cost that the modes added is the clock driver's hold, whose 62
devices are simulated in every transient (about a quarter of a gain run); a hold of fewer devices is
where the ripple-reduction loop's rows would have to be paid for.

## Before the gain settings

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
