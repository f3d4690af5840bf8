# TOUBRA

TOUBRA is a chopper-stabilized, capacitively coupled instrumentation amplifier for the bridge channel
of a pressure-sensor chip on IHP SG13G2. The gain is set by the capacitor ratio 8 pF / 250 fF = 32
(30.1 dB), and the residual input offset must stay below 50 uV untrimmed. It runs from the chip's
3.0 to 3.6 V supply, shared with digital logic, over -40 to 85 C, and uses only sg13_hv devices,
cap_cmim capacitors and kit resistors.

The input chopper modulates the bridge signal to 20 kHz ahead of the input capacitors, and the output
chopper demodulates it at the cascode sources of a fully differential folded-cascode OTA. The OTA's
offset and 1/f noise therefore leave at the chop frequency and its odd harmonics.

```
 bridge 1k arms    input chopper       Cin 8p          OTA (folded cascode)          outp/outn
 inp/inn ------------[CHin]--- ap/an ---||--- xp/xn --[pair]--[CHout at cascode]----+---> 2 pF ADC
                                                |         sources, N and P side     |
                                                +--||---- fp/fn ---[CHfb]-----------+
                                                |  Cfb 250f                         |
                                                +--pseudo-R--fp/fn   CMFB ----------+
 clk ---> [clocks: ph1 ph1b ph2 ph2b] ---> CHin, CHfb, SC CMFB (break-before-make)
                                      ---> CHout (make-before-break)
 iref --> [bias: mirrors, cascode bias, vcm]
```

The core (CHin, CHfb, the OTA with CHout, the SC CMFB and its keeper) is drawn and signed off from its
extraction. Cin, Cfb and the pseudo-resistors (the network), the clocks and the bias stay schematics.

## Pins

| Pin | Use |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply |
| inp, inn | bridge outputs, common mode near vdd/2, 1 kOhm differential source |
| outp, outn | to the ADC, 2 pF each to vss, common mode vcm = vdd/2 |
| clk | chop clock, 20 kHz, 0 to vdd, from logic on the same supply |
| iref | 5 uA reference current sourced into the pin |
| g1, g0 | gain setting, static 3.3 V logic: 00 gives 8, 01 gives 16, 10 gives 32, 11 gives 64 |
| rst | reset, static 3.3 V logic, active high |

## Blocks

| Block | File | View signed off | Contents |
|---|---|---|---|
| toubra | spice/toubra.spice | | top level, includes the four blocks |
| core | spice/core.spice, layout/core.tcl | extracted layout (C only) | OTA, output chopper (N and P quads), input and feedback choppers, SC CMFB and keeper |
| network | spice/network.spice | schematic | 2 x Cin, 2 x Cfb as a 125 fF unit and banks of 1, 2 and 4 units with their switches, the reset switches, biased pseudo-resistors, estimated wire loads |
| decoder | spice/decoder.spice | schematic | bank enables en1, en2, en4 and their complements from g1 g0 |
| clocks | spice/clocks.spice | schematic | non-overlapping clock driver |
| bias | spice/bias.spice | schematic | mirrors from iref, wide-swing cascode bias, vcm divider, decoupling |
| model | model/toubra.sv, model/bench.sv | behavioural | real-number SystemVerilog model run in Verilator, with its parameters from the blocks at each corner |

The core is drawn by one Magic script from the kit's generators, with the input pair in a
common-centroid ABBA/BAAB array with dummies, the sinks and P sources interdigitated, every other row
mirrored about one axis, and xp/xn and fp/fn shielded by vss on both sides. doc/notes/core-layout.md
describes the floorplan, and doc/core_layout.png shows it (`make picture`). `make pex` extracts it and
merges the parallel gate fingers and the keeper resistor's drawn segments, and that netlist is what the
amplifier's configuration simulates.

Where the design departs from the plan:

- The keeper that holds the output common mode at .op drives the CMFB control node through a 10 MOhm
  rhigh resistor, not a pseudo-resistor, because a pseudo-resistor has no usable value at -40 C. A
  keeper into the control node through replica-biased pseudo-resistors, with degenerated pairs, and a
  second Cs bank were built and then taken out again, because with them the .op of mismatch samples
  failed at ff_cold and ss_hot (doc/notes/keeper-pseudo-resistor.md).
- The core brings the CMFB control node out twice (ctrl and ctrlg, joined in toubra) so that the loop
  bench can open the CM loop there.
- The pseudo-resistors are gate-biased from a 9.3 nA replica and stay between 7 and 16 GOhm over
  process and temperature. The network takes vbn for that replica. A low-pass at their midpoints and a
  reset of the bridge side of Cin to inp were built and taken out together with the new keeper, after a
  whole run with both lost mismatch samples. A later run of the keeper without them lost samples too,
  and the low-pass without the new keeper has not been run through a whole sign-off
  (doc/notes/island-bias.md).
- Each Cin is one 8 pF cap_cmim plate, not 32 unit cells. The kit puts a 55 mOhm resistor in every
  cap_cmim, and 33 of them on xp left its .op unresolved next to the pseudo-resistor, which lost
  mismatch samples (doc/notes/input-capacitor-series-resistance.md). The ratio stays 32.004.

The design review's findings and where each is covered are in doc/design_review.rst. Design failures
met on the way, with their causes and fixes, are in doc/notes.

## Results

The circuit (spice/ and layout/) is the one signed off on 2026-12-22, so the tables below still hold
for it. Since then the offset, supply and ripple decks read the gain over the step's own period, one
period shorter each (doc/notes/cpu-time.md), and the project rows for droop, output common mode, the
reset with a bridge on its own supply, the ADC track time and the output ripple bound were added. Of
those, output_ripple_bound and track_g8 are met, ripple_after_reset is reported, and droop,
droop_g64, droop_g64_cold, cm_shift_g64, cm_shift_g64_cold, cm_ripple, reset_settle_cm, gain_change
(now at 2 mV/V) and track_g64 are unmet and listed in signoff/pending with their figures, so the
amplifier's configuration ends SIGNOFF OPEN. Repairs for them were built and taken out again
(doc/notes/island-bias.md, doc/notes/keeper-pseudo-resistor.md, doc/notes/clock-hold.md).

The new rows' figures come from the clean-clone `.ci/run` of 2026-12-23 (its build/signoff/toubra/spec,
extracted core with the other blocks as schematics):

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| output_ripple_bound | at most 5.5 mV | 5.44 mV | ss_hot sample 10 | extracted | met |
| track_g8 | at most 2 us | 0.563 us | tt | extracted | met |
| droop | at most 0.1 % | 1.10 to 1.45 % | ss_cold worst | extracted | pending |
| droop_g64, droop_g64_cold | at most 0.1 % | 4.09 % (tt), 7.48 % (ss_cold) | tt, ss_cold | extracted | pending |
| cm_shift_g64, cm_shift_g64_cold | at most 10 mV | 53.8 mV (tt), 54.7 mV (ss_cold) | tt, ss_cold | extracted | pending |
| cm_ripple | at most 10 mV | 28.1 to 51.3 mV | ff_cold worst | extracted | pending |
| reset_settle_cm | at most 100 us | not settled, 1.12 mV over the last three periods | tt | extracted | pending |
| gain_change (2 mV/V) | at most 100 us | common mode ends 66 mV from vcm | tt | extracted | pending |
| track_g64 | at most 2 us | 0.01 % not reached | tt | extracted | pending |
| ripple_after_reset (reported) | none | 7.6 to 127 mV | tt sample 3 worst | extracted | reported |

The datasheet, doc/datasheet.md, gives every row at every corner with its run, the conditions of use,
the behavioural model's figures and the main curves. `make datasheet` builds it from the latest runs.
The short summary below comes from one `make signoff` on 2026-12-22 (`signoff run` of
signoff/toubra.toml and then signoff/core.toml, 16 min 22 s of wall time) on the extracted core,
with the bias, clocks, decoder and network as schematics and the kit's hv MOS models and wcs/bcs
passives as the corners set them. signoff labels these rows "on the schematic" because four of the
five blocks are schematics; each run's cells.spice holds the core's merged extraction. Mismatch rows
ran 10 fixed-seed samples at tt, ss_hot and ff_cold (5 at tt for the mode rows), none lost. Noise is
an estimate from .noise with the choppers static. Every locked row runs at gain 32 with rst low.
Two clean-clone `.ci/run` runs of the same decks on the same day printed the same 259 figures to the
last digit (doc/notes/cpu-time.md).

| Row | Limit | Worst figure | Where | View | Run folder (under build/signoff/toubra/spec) | Status |
|---|---|---|---|---|---|---|
| function_tt (chopped gain, -2 to +2 mV/V) | 29.1 to 31.1 dB | 30.07 dB | tt | extracted | gain/tt | met |
| function (the same, every corner) | 29.1 to 31.1 dB | 30.06 to 30.08 dB | every corner | extracted | gain/CORNER | met |
| gain | 29.8 to 30.4 dB | 30.06 to 30.08 dB | every corner | extracted | gain/CORNER | met |
| bandwidth | at least 120 kHz | 460 kHz | ss_hot | extracted | bandwidth/ss_hot | met |
| offset | at most 50 uV | 3.29 uV | ss_hot sample 2 | extracted | offset/ss_hot_sample_2 | met |
| offset_supply | at most 10 uV | 0.070 uV | ff_cold sample 4 | extracted | supply/ff_cold_sample_4 | met |
| ripple | at most 20 uV | 0.047 uV | ff_cold sample 6 | extracted | ripple/ff_cold_sample_6 | met |
| noise (estimate from .noise) | at most 35 nV/rtHz | 23.0 nV/rtHz | ss_hot | extracted | noise/ss_hot | met |
| power | at most 600 uW | 351 uW | tt | extracted | power/tt | met |
| ota_gain | at least 70 dB | 103 dB | ss_hot | extracted | ota/ss_hot | met |
| stability_dm | at least 60 deg | 87.8 deg | ff_cold | extracted | loop/ff_cold | met |
| stability_cm | at least 45 deg | 81.3 deg | ff_cold | extracted | loop/ff_cold | met |
| startup | at most 1000 us | 105 us | every corner | extracted | startup/tt | met |
| model (model gain minus transistor gain) | -0.2 to 0.2 dB | +0.038 dB | ss_hot | model against extracted | model/ss_hot | met |
| noise_stretch (stretch) | at most 25 nV/rtHz | 23.0 nV/rtHz | ss_hot | extracted | noise/ss_hot | met |
| ripple_stretch (stretch) | at most 5 uV | 0.047 uV | ff_cold sample 6 | extracted | ripple/ff_cold_sample_6 | met |
| output_ripple (reported) | none | 0.035 to 0.20 mV | tt worst | extracted | gain/tt | reported |

The project's own rows for the modes, from the same run, on the extracted core with the other blocks as
schematics like the rows above (setting in the run folder's name):

| Row | Limit | Worst figure | Where | View | Run folder (under build/signoff/toubra/spec) | Status |
|---|---|---|---|---|---|---|
| gain_g8 | 17.76 to 18.36 dB | 18.04 dB | tt, ss_hot | extracted | gain/tt_gain_8_tstop_0.000405 | met |
| gain_g16 | 23.78 to 24.38 dB | 24.05 dB | tt, ss_hot | extracted | gain/tt_gain_16_tstop_0.000405 | met |
| gain_g64 | 35.82 to 36.42 dB | 36.07 to 36.08 dB | tt, ss_hot | extracted | gain/ss_hot_gain_64_tstop_0.000405 | met |
| function_g64 (-2 to +2 mV/V, 422 mV of output) | 35.82 to 36.42 dB | 36.07 dB | ss_cold | extracted | gain/ss_cold_gain_64 | met |
| bandwidth_g64 | at least 120 kHz | 243 kHz | ss_hot | extracted | bandwidth/ss_hot_gain_64 | met |
| stability_dm_g8 | at least 60 deg | 82.3 deg | ff_cold | extracted | loop/ff_cold_gain_8 | met |
| noise_g8 | at most 35 nV/rtHz | 23.0 nV/rtHz | ss_hot | extracted | noise/ss_hot_gain_8 | met |
| offset_g8 | at most 50 uV | 3.50 uV | tt sample 2 of 5 | extracted | offset/tt_gain_8_sample_2 | met |
| offset_g64 | at most 50 uV | 3.14 uV | tt sample 2 of 5 | extracted | offset/tt_gain_64_sample_2 | met |
| model_g8 | -0.2 to 0.2 dB | +0.023 dB | tt | model against extracted | model/tt_gain_8 | met |
| model_g64 | -0.2 to 0.2 dB | +0.038 dB | tt | model against extracted | model/tt_gain_64 | met |
| reset_settle | at most 100 us | 75.5 us | tt, ss_cold | extracted | reset/tt | met |
| offset_reset | at most 50 uV | 7.66 uV | tt sample 5 of 5 | extracted | reset/tt_imbalance_0_tstop_160u_sample_5 | met |
| gain_change (32 to 64 with a reset, 1 mV/V) | at most 100 us | 76.5 us | tt | extracted | reset/tt_gain_64_gain_before_32_imbalance_1 | met |
| output_ripple_mismatch (reported) | none | 5.44 mV peak to peak | ss_hot sample 10 | extracted | offset/ss_hot_sample_10 | reported |
| half_period_difference (reported) | none | 4.28 mV | ss_hot sample 10 | extracted | offset/ss_hot_sample_10 | reported |

The last two rows read the offset runs of the locked offset row (30 samples), with no simulation of
their own. The OTA's offset leaves the output chopper as a square wave, which the nominal
output_ripple row does not show; the ripple-reduction loop of the plan is not built.

On 2026-12-22 both configurations ended with SIGNOFF PASS.

The core's own configuration passes DRC with zero errors and LVS, and holds these rows on the
extracted core:

| Row | Limit | Figure | View | Run folder (under build/signoff/core/spec) |
|---|---|---|---|---|
| ota_gain (ss_hot, schematic bias and network around it) | at least 70 dB | 103 dB | extracted (Magic) | ota/ss_hot |
| clock_coupling (ph1 and ph2b positive, ph2 and ph1b negative, xp minus xn) | at most 40 aF | 0 aF, no such capacitor extracted | extracted (Magic) | coupling/tt |
| coupling_xp_fp, coupling_xn_fn | at most 2 fF | 0.011 fF, 0.024 fF | extracted (Magic) | coupling/tt |
| coupling_xp_fn, coupling_xn_fp | at most 2 fF | 0.0015 fF, 0.014 fF | extracted (Magic) | coupling/tt |

Four planted faults are caught: the network's fp and fn swapped at the top level (function_tt), the
clock driver's ph1b buffer fed from drive1 instead of drive1b, which shorts the output chopper's N quad
and drops the OTA gain that the model also takes to -55.6 dB (ota_gain), the decoder's two-unit bank
enable taken from g0 instead of g1 (gain_g16 at tt and ss_hot), and ph1 routed beside xp in the
layout (clock_coupling, 3830 aF). In `make mc BENCH=offset CORNER=ff_cold N=100` of 2026-12-22 on the
extracted core, 100 offset samples read at most 4.28 uV at gain 32 (4.69 uV at gain 8 and 4.21 uV at
gain 64 in the same runs), none lost. An earlier record of 30 supply samples at ff_cold, before the
modes, read at most 0.036 uV (doc/notes/extracted-operating-point.md). The corner
crossings outside the locked corners are in doc/notes/crossings.md, and the model against the
transistors in doc/notes/behavioural-model.md.

## Modes

The gain pins g1 g0 switch the feedback capacitors (doc/notes/gain-settings.md):

| g1 g0 | Gain | Cfb per side | Full scale at 2 mV/V and 3.3 V |
|---|---|---|---|
| 0 0 | 8 (18.06 dB) | 1000 fF | 53 mV |
| 0 1 | 16 (24.08 dB) | 500 fF | 106 mV |
| 1 0 | 32 (30.10 dB) | 250 fF | 211 mV |
| 1 1 | 64 (36.12 dB) | 125 fF | 422 mV |

While rst is high the clock driver holds ph1 and ph2 low (the gap state of the non-overlap), so the
input and feedback choppers are open, and switches driven by the clock driver's hold tie ap, an,
xp, xn, fp and fn to vcm and join outp to outn. When rst falls, the clock and the switches wait for
the next clk edge of either direction and then restart with a whole phase. The reset bench
(benches/reset.sp) runs this sequence, and the times below are those of its reset_settle run at tt:

| Event | Time |
|---|---|
| g1 g0 set, where the gain changes | 2 us before rst rises |
| rst rises, amplifier at full scale | 15 us |
| bridge supply and imbalance ramp off, then on again | from 16 us and from 18 us, 1 us each |
| rst falls, 15.1 us after it rose and 11.1 us after the bridge is fully on | 30.1 us, 0.1 us after a rising clk edge, the latest release |
| switches open, clock restarts with phase 2 | 55 us, the next (falling) clk edge |
| output within 0.1 % of full scale of its settled value, averaged over a sliding period | 105.6 us (reset_settle 75.5 us) |

Conditions of use for the modes:

- Change g1 g0 only before a reset: set them, then raise rst. Changing them while rst is high moved
  vcm by up to 5.6 mV (doc/notes/input-reset.md).
- rst must stay high at least 10 us, which covers the time vcm needs to come back within 1 mV after the charge
  that flows into it when rst rises (at most 2.99 us, at ss_cold, over the four corners in
  `make reset-records` of 2026-12-22), and must fall at least 5 us after the bridge is on. With rst
  falling 5 us after the bridge comes on, the output settled 55.5 us after rst fell at tt and ss_cold.
- With the bridge supply ramped 200 us after vdd, holding rst high from power-up until 20 us after
  the ramp brings the output within 1 % 105 us after the ramp at tt and ss_cold, against 2205 us
  (tt) and 2155 us (ss_cold) without the reset (`make recovery`, extracted core).
- The reset was simulated with the bridge common mode at half of vdd only, that is a bridge on the
  amplifier's own supply. A bridge whose common mode differs when rst falls has not been simulated,
  so no wider range is stated.
- An ADC that resets its 2 pF sampling capacitors to mid-scale and tracks from 12.5 us after each clk
  edge, through about 340 Ohm, is within 0.1 % after 0.45 us and within 0.01 % after 0.56 us at gain 8
  (`make track` at tt, 2026-12-22). At gain 64 neither band holds to the end of every window: the
  error as the switch opens is up to 1515 ppm of full scale, and its cause has not been traced
  (doc/notes/adc-track-time.md).

## Use

Two commands do all the set-up on a fresh machine of this project. Both install the Python packages
they need (numpy, scipy, matplotlib, pytest, klayout) from PyPI. The model and its tests need
Verilator 5, which the machine has on PATH (.ci/run installs Debian's package where it has none).

- `make sim CORNER=tt` builds the core's layout and extraction and runs every bench at one corner
  through `signoff sim` (tt, ss_hot, ss_cold or ff_cold) on the extracted core. It is the main job.
  `VIEW=schematic` runs the same benches on the schematic core.
- `make test` runs the tests of the measurement code (`python3 -m pytest -q tests`), which is the
  test command that CI calls.

Other targets:

| Target | Does |
|---|---|
| `make layout` | build/layout/core.gds from layout/core.tcl (Magic), with the rhigh layers added |
| `make pex` | `signoff extract` of the core, then its parallel fingers merged into build/extracted/core.merged.spice |
| `make ripple F=420k` | the ripple bench at another ripple frequency, at CORNER and VIEW |
| `make mc BENCH=offset CORNER=ff_cold N=100 VIEW=extracted` | N fixed-seed mismatch samples of offset, supply or ripple; prints the worst figure, its sample and the lost runs, and fails on a lost run |
| `make crossings` | every bench at the corner crossings outside the locked corners (benches/crossings.toml) |
| `make picture` | doc/core_layout.png from the GDS |
| `make budget` | the error budget: every offset, noise, gain and supply term beside the figure measured for it and its run, referred to a 2 mV/V bridge |
| `make model CORNER=tt` | the model bench, then the long records on the model (linearity, ripple fold from 20 kHz to 1 MHz, duty cycle, a 2000-period offset record) beside transistor ripple and duty points, into build/model/CORNER |
| `make track` | the ADC track bench at gains 8 and 64 at tt, for the datasheet's track times |
| `make reset-records` | the reset records judged by no row: vcm after rst rises at four corners, rst falling 5 us after the bridge, and the late bridge supply with the reset |
| `make recovery CORNER=tt` | the output's recovery when the bridge supply ramps 200 us after vdd (benches/records.toml) |
| `make datasheet` | doc/datasheet.md and its plots from the latest runs, making any that are missing |
| `make signoff` | the whole `signoff run` of both configurations |

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list signoff/pending, which also lists every part of the specification that is not
built yet.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/toubra.toml | models | every locked row of signoff/toubra.limits.toml at every corner and mismatch sample, on the extracted core with the other blocks as schematics, the behavioural model against the transistors, and the two planted circuit faults |
| signoff/core.toml | analog | the core's DRC and LVS, the OTA gain at ss_hot on the extracted core, the clock and xp/fp couplings, and the planted layout fault |

CI (.ci/run) installs what it uses, runs the tests, builds the layout and its extraction, and then
runs `signoff run` on every configuration in signoff/.
