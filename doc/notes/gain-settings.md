# Gain settings

The pins g1 and g0 choose the feedback capacitor. Each Cfb is a 125 fF unit that is always connected
and three banks of one, two and four units. A bank's top plate stays on xp (xn), and its bottom plate
goes to fp (fn) through a transmission gate when the bank is in, or to vss through a small NMOS when it
is out. The decoder in spice/decoder.spice makes the three enables and their complements from static
gates.

| g1 g0 | Gain | Banks in | Cfb per side | Nominal gain |
|---|---|---|---|---|
| 0 0 | 8 | 1, 2 and 4 | 1000.6 fF | 18.06 dB |
| 0 1 | 16 | 1 and 2 | 500.4 fF | 24.08 dB |
| 1 0 | 32 | 1 | 250.2 fF | 30.10 dB |
| 1 1 | 64 | none | 125.1 fF | 36.12 dB |

benches/pins.inc sets g1 g0 from the deck parameter gain, 32 by default, so every locked row still
runs at gain 32. A row of signoff/toubra.toml picks another setting with `at = {gain = N}`. signoff
then writes `.param gain=N` after the deck, where it wins over the default, and names the run folder
after the setting (tt_gain_8). Rows on the same bench, corner and setting share one run.

The gain rows also set `tstop = 405e-6`, which ends the gain deck after period 7, the last period
that gain_db reads. toubra.post then prints no full-scale gain, so function_g64 keeps the whole run.
At tt and gain 16 the short run read 24.0543 dB, the same as the whole run to the last digit
(build/runs/gain_short_tt), in 41 s of CPU.

## Rows

The gain rows hold 20 log10(Cin/Cfb) within 0.3 dB. Their figures below come from whole runs of the
gain deck (505 us). All runs used `signoff sim` on the core's merged extraction, with the bias,
clocks, decoder and network as schematics. signoff labels them "on the schematic" for that reason,
and each run's cells.spice names the core as extracted.

| Row | Limit | Corner | Figure | Run (under build/runs) |
|---|---|---|---|---|
| gain_g8 | 17.76 to 18.36 dB | tt | 18.038 dB | gain_tt/spec/gain/tt_gain_8.0 |
| gain_g8 | | ss_hot | 18.038 dB | gain_ss_hot/spec/gain/ss_hot_gain_8.0 |
| gain_g16 | 23.78 to 24.38 dB | tt | 24.054 dB | gain_tt/spec/gain/tt_gain_16.0 |
| gain_g16 | | ss_hot | 24.054 dB | gain_ss_hot/spec/gain/ss_hot_gain_16.0 |
| gain_g64 | 35.82 to 36.42 dB | tt | 36.076 dB | gain_tt/spec/gain/tt_gain_64.0 |
| gain_g64 | | ss_hot | 36.074 dB | gain_ss_hot/spec/gain/ss_hot_gain_64.0 |
| function_g64 | 35.82 to 36.42 dB | ss_cold | 36.071 dB | gain_ss_cold/spec/gain/ss_cold_gain_64.0 |
| bandwidth_g64 | at least 120 kHz | ss_hot | 242.6 kHz | bandwidth_ss_hot/spec/bandwidth/ss_hot_gain_64.0 |
| stability_dm_g8 | at least 60 deg | tt, ss_hot, ss_cold, ff_cold | 82.3 deg worst (ff_cold) | loop_g8/spec/loop |
| noise_g8 | at most 35 nV/rtHz | tt, ss_hot, ss_cold, ff_cold | 23.0 nV/rtHz worst (ss_hot) | noise_g8/spec/noise |
| offset_g8 | at most 50 uV | tt, 5 samples | 2.44 uV worst (sample 1) | offset_g8/spec/offset |
| offset_g64 | at most 50 uV | tt, 5 samples | 2.01 uV worst (sample 1) | offset_g64/spec/offset |
| model_g8 | -0.2 to 0.2 dB | tt | +0.023 dB | model_tt_g8/spec/model/tt_gain_8.0 |
| model_g64 | -0.2 to 0.2 dB | tt | +0.038 dB | model_tt_g64/spec/model/tt_gain_64.0 |

At gain 8 the differential loop crosses over at 2.5 MHz at ff_cold, against 1.8 MHz at tt, and the
margin stays above 82 deg. At gain 64 R Cfb is about 1.2 ms at tt and shorter at ss_hot, and the
mean outputs of the two halves of a chop period differ by up to 3 %, but the gain read over whole
periods stays within 0.05 dB of the ratio. The noise at gain 8 is 23.0 nV/rtHz at ss_hot against
21.3 nV/rtHz at gain 32, from the larger input share of Cfb.

## Model at a setting

The model bench passes the setting of $SIGNOFF_GAIN to each of its decks, after the deck and its
includes, so that the capacitance deck, the static and clock decks and the transistor gain run all
see the same g1 g0. Without the variable it runs at 32. It stops when the measured Cin/Cfb is more than
5 % from the setting, which catches a setting that never reached the decks. The model takes Cfb and
Cp from the capacitance deck (1000.7 fF and 618 fF at gain 8, 125.2 fF and 1494 fF at gain 64), so no
parameter of its own changes with the setting. The locked model row at gain 32 read +0.031 dB at tt
with this code (build/runs/model_tt_g32).

## Planted fault

tests/faults/bank2_enable_from_g0.patch drives the en2 inverter from g0 instead of g1. At gain 16 the
two-unit bank then stays out and the gain is that of 250 fF. On a patched copy of the tree the gain
bench at tt and gain 16 read 30.066 dB, so gain_g16 fails.

## Run time

CPU seconds per run, from the user time of each `signoff sim` on this machine while other jobs kept
all 8 cores busy. They are higher than the figures of the CPU note for the same benches at gain 32
(gain 40 s, loop 18 s, noise 8 s and offset 31 s a run), which were taken on a quieter machine.

| Bench | Runs in the sign-off | One run | Total |
|---|---|---|---|
| gain, stopped at 405 us (gain_g8, gain_g16, gain_g64) | 6 | about 41 s | 250 s |
| gain, whole (function_g64) | 1 | 49 s | 49 s |
| bandwidth (bandwidth_g64) | 1 | 11 s | 11 s |
| loop (stability_dm_g8) | 4 | 28 s | 110 s |
| noise (noise_g8) | 4 | 23 s | 91 s |
| offset (offset_g8, offset_g64) | 10 | 38 to 42 s | 401 s |
| model (model_g8, model_g64) | 2 | 113 to 117 s | 230 s |
| fault bank2_enable_from_g0 (gain_g16 at tt and ss_hot, stopped at 405 us) | 2 | about 41 s | 82 s |

That is about 1220 s, or 20 CPU-minutes, for the new rows and fault. The whole gain runs took 46 to
53 s each. Note that `signoff sim` of a bench also runs every setting that a row of that bench asks
for at the corners given, so `make sim` now costs more than before.
