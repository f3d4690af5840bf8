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
every configuration there. `make crossings` runs every bench at the four crossings on the view that
VIEW names (extracted by default):

```
signoff sim benches/crossings.toml gain bandwidth offset supply ripple noise power ota loop startup \
  --corner ff_hot,ss_hot_high,tt_wcs,tt_bcs --samples 0 -j 8 --out build/runs/crossings
```

It exits non-zero when any run fails or any judged row is missed. `--corner` puts the crossings in
place of each row's own corners, so rows that the locked file holds at tt or ss_hot alone (power,
ota_gain) are judged at every crossing too. `--samples 0` runs the offset, supply and ripple benches
once without mismatch and leaves their rows out of the judgement, so their figures below are the
nominal ones, read against the limits here.

## Results

The last run used the extracted core (the merged extraction of `make pex`) with the bias, clocks and
network as schematics, after the single-plate Cin and the clock wire load below. It took 2 min 40 s of
wall time and 18 min 49 s of CPU time on 8 cores.

| Row | Limit | ff_hot | ss_hot_high | tt_wcs | tt_bcs | Status |
|---|---|---|---|---|---|---|
| function (chopped gain) | 29.1 to 31.1 dB | 30.066 | 30.072 | 30.077 | 30.068 | met |
| gain | 29.8 to 30.4 dB | 30.066 | 30.073 | 30.077 | 30.069 | met |
| bandwidth | at least 120 kHz | 620 | 507 | 591 | 704 | met |
| offset, nominal | at most 50 uV | 0.0078 | 0.020 | 0.0029 | 0.013 | met, not judged |
| offset_supply, nominal | at most 10 uV | 0.0058 | 0.0060 | 0.0010 | 0.0048 | met, not judged |
| ripple, nominal | at most 20 uV | 0.018 | 0.015 | 0.014 | 0.018 | met, not judged |
| noise | at most 35 nV/rtHz | 20.6 | 21.1 | 17.9 | 18.2 | met |
| power | at most 600 uW | 322 | 383 | 349 | 354 | met |
| ota_gain | at least 70 dB | 104.3 | 103.6 | 104.7 | 105.7 | met |
| stability_dm | at least 60 deg | 88.0 | 88.6 | 88.5 | 88.0 | met |
| stability_cm | at least 45 deg | 89.7 | 88.9 | 87.8 | 89.5 | met |
| startup | at most 1000 us | 105 | 105 | 105 | 105 | met |
| output_ripple (reported) | none | 0.32 mV | 0.045 mV | 0.13 mV | 0.038 mV | reported |

Every block works at every crossing, and the worst margins are the same ones as at the locked corners
(bandwidth and ota_gain at ss_hot_high, power at 3.6 V). The output common mode at .op sits 11 to
13 mV below vcm at every crossing, inside the 50 mV that the .op check allows.

A first run on the schematic, before the single-plate Cin, met the same rows within 0.01 dB of gain
and 4 % of bandwidth, except the start-up bench at tt_bcs, which stopped at a bench clock edge.

## Stops at a bench clock edge

The start-up bench at tt_bcs stopped at 455 us with "Timestep too small ... trouble with node inp", and
after the single-plate Cin a schematic rerun still stopped there in the gain bench at tt_bcs (455 us)
and in the start-up bench at tt_wcs (205 us). Each stop fell a fraction of a nanosecond into a rising
edge of the bench clock source, while every phase of the clock driver and every chopper node was still
static. Only the bench's clock inverter (XCLKP and XCLKN in benches/harness.spice) was changing state.
We ran the failing deck and copies of the start-up bench with one change each.

| Change | Corners run | Result |
|---|---|---|
| none (the failing deck again) | tt_bcs | stops at 455 us, as before |
| maximum step 40 ns or 25 ns instead of 50 ns | tt_bcs | stops at 55 us |
| maximum step 30, 20 or 10 ns | tt_bcs, and at 20 ns eight corners | runs through |
| bench clock edges 5 ns instead of 1 ns | eight corners | tt, ss_cold and ff_cold stop at a clock edge |
| clk driven straight from the PWL source, inverter removed | eight corners, three steps | all 24 run through |
| the PWL clock replaced by a source without breakpoints (tanh of a sine, 1 ns edges) | tt_bcs | stops at the first edge (5 us) |
| 20 fF of wire load on clk | tt_bcs | runs through |

A smaller step or a slower edge only moved the stop, so neither is a fix. Every stop fell while the
inverter's input passed the turn-on of one of its devices, and the inverter then drove nothing but the
first gates of the clocks block, a node of a few fF. The clock line from the logic has wire
capacitance, so the harness then carried 20 fF on clk (40 fF since the clock hold, see the note on
the clock edge load). With it the gain and start-up benches ran
through at the four locked corners and the four crossings, and so did every run of the table above
and of the whole sign-off run recorded in cpu-time.md. The mechanism inside ngspice was not traced, so
this rests on those runs.
