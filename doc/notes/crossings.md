# Corner crossings

The four locked corners pair slow transistors with wcs passives and fast transistors with bcs
passives, at the supply and temperature ends that stress headroom. The ranges of the specification
also allow the pairings below, which we run once outside CI before the corners count as closed. Slow
and cold at 3.0 V is already the locked ss_cold corner.

| Crossing | MOS | vdd | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ff_hot | ff | 3.0 V | 85 C | bcs |
| ss_hot_high | ss | 3.6 V | 85 C | wcs |
| tt_wcs | tt | 3.3 V | 27 C | wcs |
| tt_bcs | tt | 3.3 V | 27 C | bcs |

## Running them

benches/crossings.toml includes signoff/toubra.toml and adds the four crossings as corners, so it
uses the project's own benches, rows and cells unchanged. It stays out of signoff/ because CI runs
every configuration there. `make crossings` runs

```
signoff sim benches/crossings.toml gain bandwidth offset ripple noise power ota loop startup \
  --corner ff_hot,ss_hot_high,tt_wcs,tt_bcs --schematic --samples 0 -j 2 --out build/runs/crossings
```

and exits non-zero when any run fails or any judged row is missed. `--corner` puts the crossings in
place of each row's own corners, so rows that the locked file holds at tt or ss_hot alone (power,
ota_gain) are judged at every crossing too.

Note the following about this run:

- The supply bench is left out while it is rewritten, so offset_supply has no figure at the crossings.
- `--samples 0` runs the offset and ripple benches once without mismatch and leaves their rows out
  of the judgement. Their figures below are the nominal ones, read against the limits here.
- The run used the schematic of every block (no layout is drawn yet), on commit 0f07ac2, whose circuit
  files are those of 8a262bc.

## Results

| Row | Limit | ff_hot | ss_hot_high | tt_wcs | tt_bcs | Status |
|---|---|---|---|---|---|---|
| function (chopped gain) | 29.1 to 31.1 dB | 30.075 | 30.070 | 30.074 | 30.077 | met |
| gain | 29.8 to 30.4 dB | 30.075 | 30.070 | 30.074 | 30.078 | met |
| bandwidth | at least 120 kHz | 671 | 543 | 633 | 762 | met |
| offset, nominal | at most 50 uV | 0.004 | 0.104 | 0.107 | 0.060 | met, not judged |
| ripple, nominal | at most 20 uV | 0.0024 | 0.015 | 0.0075 | 0.025 | met, not judged |
| noise | at most 35 nV/rtHz | 20.5 | 21.0 | 17.9 | 18.1 | met |
| power | at most 600 uW | 322 | 383 | 349 | 354 | met |
| ota_gain | at least 70 dB | 104.6 | 104.0 | 105.0 | 106.0 | met |
| stability_dm | at least 60 deg | 88.2 | 88.7 | 88.7 | 88.1 | met |
| stability_cm | at least 45 deg | 80.4 | 82.9 | 83.0 | 81.0 | met |
| startup | at most 1000 us | 105 | 105 | 105 | no figure | failed at tt_bcs |
| noise_stretch (stretch) | at most 25 nV/rtHz | 20.5 | 21.0 | 17.9 | 18.1 | met |
| ripple_stretch (stretch), nominal | at most 5 uV | 0.0024 | 0.015 | 0.0075 | 0.025 | met, not judged |
| output_ripple (reported) | none | 0.008 mV | 1.62 mV | 2.14 mV | 0.83 mV | reported |

The amplifier works at every crossing. The gain spread over the four is 0.008 dB, and the worst
margins are the same ones as at the locked corners (bandwidth and ota_gain at ss_hot_high, power at
3.6 V). We read the waveforms of the chopped benches before taking the figures. The gain bench settles
within each imbalance step, and the start-up runs that finished settle by the end of the second chop
period (105 us) with the output common mode within 1.2 mV of vcm.

## Start-up at tt_bcs

The start-up bench at tt_bcs stopped at 455 us with "Timestep too small ... trouble with node inp", so
the startup row has no figure there and `signoff sim` exited with status 1. This is the
chopper-edge failure of chopper-edge-timestep.md at a new corner. Up to the stop the circuit behaves
normally: the period means of the output sit at 210.50 to 210.52 mV from the second period on, as at
tt_wcs.

The stop falls 0.3 ns into a rising edge of the bench clock source (clk_src near 0.99 V), while every
phase of the clock driver and every chopper node is still static. Nothing in the amplifier switches at
that instant. Only the bench's clock inverter (XCLKP and XCLKN in benches/harness.spice) is changing
state. We ran the failing deck and copies of the start-up bench with one change each.

| Change | Corners run | Result |
|---|---|---|
| none (the failing deck again) | tt_bcs | stops at 455 us, as before |
| maximum step 40 ns instead of 50 ns | tt_bcs | stops at 55 us |
| maximum step 30 ns | tt_bcs | runs through |
| maximum step 25 ns | tt_bcs | stops at 55 us |
| maximum step 20 ns | the four locked corners and the four crossings | all run through, 105 us |
| maximum step 10 ns | tt_bcs | runs through |
| bench clock edges 5 ns instead of 1 ns | eight corners | tt, ss_cold and ff_cold stop at a clock edge |
| bench clock edges 2 ns | tt_bcs | runs through |
| clk driven straight from the PWL source with the first half period ramped, inverter removed, maximum step 50, 40 and 25 ns | eight corners each | all 24 run through, 105 us |

A smaller step or a slower edge only moves the stop to another edge or corner, so neither is a fix.
Every stop we saw with the inverter in place fell while the inverter's input passed about 1 V (rising)
or 1.7 to 2 V (falling), which is where one of its two devices turns on. Without the inverter no run
stopped, so the trigger points at the bench clock inverter and not at the amplifier.

We propose that the benches drive clk without the inverter, as a B-source that multiplies the bench
supply by a 0/1 PWL phase with the levels inverted (`BCLK clk 0 V = v(vdd)*v(clk_phase)`). The clock
level then follows the supply as it does from a logic gate on the same rail, which the ripple and
supply benches need, and in the start-up bench it ramps with the supply. The same PWL drive without the ramp
held clk at 3.3 V over the unpowered clock driver and stopped during the
supply ramp at tt, which the scaled form avoids. We ran the scaled form of the gain, offset, ripple
and start-up benches at the four locked corners and the four crossings, without mismatch.

| Bench | Runs | Result with the scaled clock |
|---|---|---|
| gain | 8 | gain_db 30.069 to 30.082, equal to the bench as it is within 0.001 dB at the crossings |
| offset | 8 | offset_uv 0.0006 to 0.15 (0.004 to 0.11 at the crossings with the inverter) |
| ripple | 8 | shift_uv 0.0007 to 0.026 (0.0024 to 0.025 at the crossings with the inverter) |
| startup | 8 | 105 us everywhere, tt_bcs included |

Every run went through, and each took as long as with the inverter. The supply bench and the mismatch
samples have not been run with the scaled clock. Until a fix lands, the start-up bench at tt_bcs stays
an open item of the crossings.

## Run time

The whole run took 7 min 8 s of wall time and 14 min 9 s of CPU time on 2 cores. The time of each run,
from its deck to its log, was as follows.

| Bench | ff_hot | ss_hot_high | tt_wcs | tt_bcs |
|---|---|---|---|---|
| gain | 32 s | 34 s | 33 s | 31 s |
| bandwidth | 5 s | 8 s | 7 s | 6 s |
| offset | 25 s | 28 s | 24 s | 24 s |
| ripple | 58 s | 61 s | 62 s | 60 s |
| noise | 6 s | 8 s | 7 s | 7 s |
| power | 14 s | 15 s | 16 s | 16 s |
| ota | 7 s | 9 s | 9 s | 7 s |
| loop | 17 s | 23 s | 18 s | 18 s |
| startup | 40 s | 38 s | 37 s | 28 s (stopped) |

The start-up bench with a 20 ns maximum step took 59 to 68 s a run, and with the inverter removed at
50 ns it took 32 to 39 s.
