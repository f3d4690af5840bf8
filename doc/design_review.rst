Design review
=============

The plan was reviewed before any design work, and every finding below was answered in the plan.
This table follows each finding into the design and names the bench, check or run that covers it.
A finding marked open is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No DC common-mode loop at .op, because the switched Cc and Cs are open. A 2 % sink error puts
       the output common mode near 0.4 V at ss_cold and the N cascodes leave saturation.
     - critical
     - A continuous-time keeper (two PMOS pairs sensing outp and outn against vcm) drives the CMFB
       control node through a 10 MOhm rhigh resistor, in parallel with the SC CMFB.
     - The .op check in the bandwidth, noise, ota and loop benches at every corner (output common
       mode within 50 mV of vcm, every OTA device saturated), and the ota_gain and startup rows.
   * - R2
     - Clock coupling onto xp/xn is held charge, 0.21 mV of input offset per fF at 3.3 V.
     - critical
     - Net signed coupling of at most 40 aF, xp/xn shielded to vss, no clock crossing them, and a
       script that prints the signed coupling from the extracted netlist.
     - The coupling rows of signoff/core.toml on the extracted core: no capacitor between any clock
       net and xp or xn is extracted (0 aF signed), and the planted layout fault that runs ph1 beside
       xp reads 3830 aF and fails. The offset and offset_supply rows on the extracted core, and 100
       offset samples at ff_cold on it (2.97 uV worst, doc/notes/extracted-operating-point.md).
   * - R3
     - Unchopped N cascodes reach xp/xn through the pair's Cgd.
     - major
     - A PMOS cascode on each input-pair drain, gate on vss.
     - The offset row with 10 mismatch samples at tt, ss_hot and ff_cold.
   * - R4
     - The N-side cascode divisor is about 200, not 800.
     - major
     - N cascodes of 400 um2 (40/10 um), with the pair cascoded.
     - The offset row with mismatch.
   * - R5
     - The noise budget left out the 1/f noise of the sinks and P sources.
     - major
     - Long sinks (l = 8 um) and P sources (l = 6 um) at large overdrive.
     - The noise row at every corner and the noise_stretch row.
   * - R6
     - A power bench on the shared supply reads the bridge's 3.3 mA.
     - major
     - The bridge has its own source, and VSENSE carries the toubra vdd pin and iref alone.
     - The power row. The measurement is tested on a 10 kOhm load in the tests.
   * - R7
     - CI time was undercounted and the default reltol allows about 50 uV of error.
     - major
     - One transient per sample, mismatch rows at tt, ss_hot and ff_cold, reltol = 1e-4 with gear.
     - The CPU times recorded in doc/notes, and the mismatch-free floor runs of offset, supply and ripple.
   * - R8
     - The PMOS quad of the output chopper was break-before-make.
     - minor
     - N quad on ph2b/ph1b and P quad on ph2/ph1, so both conduct through the gap.
     - The gain and startup transients.
   * - R9
     - The bench clock came from a 1.2 V cell.
     - minor
     - The bench inverter is built from sg13_hv devices.
     - Every chopped bench (benches/harness.spice).
   * - R10
     - An .op taken with an imbalance leaves a slow output square wave.
     - minor
     - Chopped benches take .op with the bridge balanced and step the imbalance in afterwards.
     - The gain, offset, supply and ripple benches.

Later reviews
-------------

The plan for drawing the core, and the plan again after the first landing, were reviewed in the same
way. The rows below follow those findings, and the cases that failed on the way, into the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The supply row would pass any negative offset change (+15 uV at 3.2 V and -15 uV at 3.3 V
       reads -30 uV, or 0 uV from absolute means).
     - major
     - Already handled by the first supply measurement, which took the magnitude of the difference
       of the signed, input-referred means per sample. The two-steady-state bench (L2) keeps it.
     - tests/test_post.py, with a rising and a falling offset and a change of sign (+15 to -15 uV
       gives 30 uV).
   * - B1
     - The .op check probed OTA devices by name, which an extracted netlist renumbers, so every
       static bench would be voided on the extracted core.
     - critical
     - benches/opcheck.inc writes every MOS operating point by its full instance name, and
       toubra.post finds the OTA devices of the run's netlist by their terminal nets and model. A
       check that finds none of a device's instances fails.
     - tests/test_post.py on a schematic and a renumbered netlist, with a device in triode, a device
       not found and an unknown value, and the bandwidth, noise, ota and loop benches on the
       extracted core.
   * - B2
     - The planted circuit fault patched spice/core.spice, which is no longer simulated once the core
       is drawn.
     - major
     - The fault now swaps fp and fn where spice/toubra.spice connects the network.
     - The faults check of signoff/toubra.toml (function_tt).
   * - B3
     - CI time grows with one extracted device per gate finger and a second .op in the supply bench.
     - major
     - toubra.merge merges the parallel fingers of Magic's extraction into one device each (168
       fingers into 55 devices), and the amplifier's configuration simulates that netlist.
     - doc/notes/cpu-time.md.
   * - B4
     - Nothing bounded the coupling between xp and fp, which adds to Cfb at 0.035 dB per fF.
     - major
     - vss shields between and beside xp/fp and xn/fn. toubra.coupling prints the four xp/fp
       couplings, each held to 2 fF, and the signed clock coupling, held to 40 aF.
     - The coupling rows of signoff/core.toml, and the planted layout fault (ph1 beside xp).
   * - B5
     - A zero-loss Monte Carlo on the schematic says nothing about the extracted core.
     - major
     - `make mc` takes VIEW, and the 100-sample records are made on both views. The extraction lost
       one supply sample that the schematic solves, through the keeper resistor's 34 drawn segments,
       which the merged netlist now joins into one device.
     - 100 offset samples at ff_cold on each view and 30 supply samples at ff_cold on the extracted
       core, none lost (doc/notes/input-capacitor-series-resistance.md,
       doc/notes/extracted-operating-point.md).
   * - L1
     - Two ff_cold offset samples lost their .op in every run.
     - major
     - The kit's 55 mOhm series resistor in each of the 33 cap_cmim units on xp left the .op
       unresolved next to the pseudo-resistor. Each Cin is now one 8 pF plate.
     - The offset, offset_supply and ripple rows with all 30 samples, and the 100-sample records.
   * - L2
     - The supply bench stepped vdd inside one run, while the xp/xn common mode settles through
       about 10 GOhm x 9 pF.
     - major
     - Each supply is one run from its own .op (alterparam and reset in one deck).
     - The offset_supply row, and doc/notes/supply-steady-state.md.
   * - L3
     - With the bridge supply ramped 200 us after vdd, Cin lifts xp/xn to about 2.4 V and the output
       recovers only through the pseudo-resistors.
     - minor
     - None in the circuit. The design assumes that the bridge excitation ramps with vdd, which the
       datasheet states with the measured recovery time.
     - benches/recovery.sp (`make recovery`): within 1 % of the settled output 2255 us after the
       bridge ramp at tt and 2155 us at ss_cold, on the extracted core
       (doc/notes/late-bridge-supply.md). The datasheet's conditions of use.
   * - M1
     - A model started from zero state predicts a residual of vos (2D - 1)(Cin + Cfb + Cp)/Cin, 23 uV for
       a 206 uV OTA offset at 45 % duty, where the transistors move by 0.7 uV.
     - major
     - The model starts from the phase-1 operating point, where Cin and Cfb hold -vos, and carries the
       pseudo-resistors, which keep servoing x against vos through the feedback chopper.
     - tests/test_behaviour.py (held offset and servo against known answers), and the duty slopes of
       `make model` beside the transistors (doc/notes/behavioural-model.md).

Modes beyond the specification
------------------------------

The plan's modes (programmable gain, the input reset and the ripple-reduction loop) were reviewed
before they were built, as MD1 to MD5. The rows below follow those findings, and the cases that
failed while the gain settings and the reset were built. The figures come from the whole
`signoff run` of signoff/toubra.toml on 2026-12-22 (build/signoff/toubra, extracted core, the other
blocks as schematics) unless a row names another run. The ripple-reduction loop is not built yet, so
MD3 and MD5 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MD1
     - Releasing the reset with xp/xn held at vcm and the input chopper running leaves half a chop
       phase of the signal on Cin, and the error decays only over R Cfb (2.4 ms at tt).
     - critical
     - While rst is high the clock driver holds ph1 and ph2 low (the gap state), and the reset
       switches tie ap, an, xp, xn, fp and fn to vcm and join the outputs. The switches follow the
       clock driver's hold, so they open at the clk edge that restarts the clock with a whole phase.
     - The reset_settle row (75.5 us at tt and ss_cold, at most 100 us), whose measurement fails
       unless ph1 and ph2 stayed low through the reset and the first phase is whole; offset_reset
       (7.66 uV worst of 5 samples at tt) and gain_change (76.5 us).
   * - MD2
     - A bridge that comes on while xp/xn are tied to vcm lifts vcm through Cin, and a release
       before vcm recovers leaves extra common mode on the islands.
     - major
     - The input chopper is open through the reset, so the bridge step does not reach Cin. The
       datasheet sets a minimum high time of rst of 10 us, from the vcm recovery after rst rises,
       and the reset bench measurement fails when rst falls with vcm 1 mV or more from its level.
     - `make reset-records`: the vcm recovery at the four corners and rst falling 5 us after the
       bridge comes on at tt and ss_cold (doc/notes/input-reset.md). The reset_settle deck itself
       lets rst fall 5 us after the bridge is on.
   * - MD3
     - With the choppers static the ripple-reduction loop closes a servo around the OTA.
     - major
     - Planned: the integrator held at zero while rrl is low, its input opened while rst is high.
     - Open: the ripple-reduction loop is not built.
   * - MD4
     - The mode rows would take CI past its time budget.
     - major
     - The mode rows run at the fewest corners that judge them, the gain rows stop their deck after
       the last period they read, the ripple bench is not repeated per mode, and the ripple and
       supply decks were made cheaper where their figures have a hundredfold margin.
     - doc/notes/cpu-time.md: the CPU time per bench before and after, and three clean-clone CI
       runs of the same work at 96.3, 112.9 and 121.0 CPU-minutes against 120, so the budget has no
       margin.
   * - MD5
     - A correction at the folding nodes moves the output by 1/beta, which changes sevenfold from
       gain 8 to gain 64.
     - major
     - Planned with the ripple-reduction loop.
     - Open: the ripple-reduction loop is not built.
   * - MC1
     - The hold flop took the rising clk edge alone, so the first phase came up to one period after
       rst fell, and rst falling just after a rising edge settled in about 100.5 us.
     - major
     - A second flop takes the falling edge, and the first edge of either direction releases the
       clock, at most half a period after rst falls.
     - The reset_settle row, whose deck lets rst fall 0.1 us after a rising edge, the latest release
       (doc/notes/input-reset.md).
   * - MC2
     - The reset switches opened when rst fell, while the clock stayed held until the next clk edge,
       so the islands and the outputs were left free in the gap state for up to half a period:
       offset_reset read 90 uV on mismatch sample 3 in the clean-clone CI run.
     - major
     - The switches are driven by the clock driver's hold instead of rst, so they open at the edge
       that restarts the clock.
     - The offset_reset row, 0.23 to 7.66 uV over its 5 samples.
   * - MC3
     - The hold flop powered up held, which leaves the OTA without gain, first at every corner and
       then at ss_cold alone.
     - major
     - Both latches are skewed towards the released state, with 14 fF capacitors from the latch
       nodes to the rails.
     - The startup row at every corner, and supply ramps at seven corners recorded in
       doc/notes/input-reset.md.
   * - MC4
     - Changing g1 g0 while rst is high moved vcm by up to 5.6 mV, because a bank's bottom plate
       moved between fp and vss while fp was tied to vcm.
     - minor
     - The sequence sets g1 g0 2 us before rst rises, so the reset clears the charge.
     - The gain_change row, and the datasheet's reset sequence.
   * - MC5
     - The ripple deck switched its supply ripple on a clk edge, and ff_cold sample 3 stopped with
       "timestep too small".
     - minor
     - The ripple switches 1 us before each period boundary (doc/notes/ripple-supply-step.md).
     - The ripple row, 30 samples, none lost.
   * - MC6
     - With the clock hold's gates on clk, the offset bench at ff_cold lost 3 to 5 of 10 mismatch
       samples at each gain to "timestep too small" at a bench clock edge.
     - major
     - The harness's clock line carries 40 fF instead of 20 fF (doc/notes/clock-edge-load.md).
     - The offset row at ff_cold, 10 samples, none lost, and 30 runs at gains 8, 32 and 64 in one
       signoff sim.
   * - MC7
     - The first track bench gave its reference run another operating point, and the chopped
       difference read 3100 ppm at gain 8.
     - minor
     - Both runs share one operating point (doc/notes/adc-track-time.md).
     - `make track` of 2026-12-22: gain 8 within 100 ppm 0.56 us after the switch closes.
   * - MC8
     - The gain-64 track residual, 1515 ppm as the switch opens.
     - minor
     - None landed. With the low-pass of W1 it fell to 304 ppm, and the 0.01 % band at gain 64 is in
       any case not reached within 2 us, because the closed loop settles with 0.55 us at tt.
     - Open: track_g64 in signoff/pending.
   * - MC9
     - The gain-64 output common mode sat 66.7 mV low at 2 mV/V, so gain_change ran at 1 mV/V.
     - minor
     - The keeper of W2, taken out again (IC8).
     - Open: gain_change runs at 2 mV/V and is in signoff/pending.
   * - MC10
     - The duty slopes of `make model` at tt no longer agree with the transistors: -0.262 uV per % in
       the model against -0.044 uV per % on mismatch sample 2 (OTA offset -417 uV), and the
       transistors show about 0.045 uV per % at every OTA offset. Holding the off reset switches'
       gates at -0.5 V moved that sample's offset by up to 0.7 uV and its slope to +0.092 uV per %.
     - minor
     - None; the model does not carry the off switches' leakage, and the rest is not traced.
     - Open (doc/notes/behavioural-model.md). The offset rows, judged on the transistors, are met.

Islands, common mode and the clock hold
---------------------------------------

The built modes were read as waveforms and reviewed again (W1 to W3, N1 to N5). The rows below follow
those findings into the repaired design, with the cases that failed while it was built. N4 and N5
belong to later work. Figures come from the whole `signoff run` of signoff/toubra.toml on 2026-12-23
(build/signoff/toubra, extracted core, the other blocks as schematics) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The pseudo-resistor pair across Cfb carries the chopped output, so the output droops through
       each half period (1.1 % at gain 32, 4 % at gain 64, tt), and its sinh conduction turns a
       common-mode step of the islands into a slow differential error (25 % sawtooth with the bridge
       on 2.5 V).
     - major
     - Built and taken out again: two sections per side with 1 pF from the midpoint to vcm, and the
       bridge side of Cin reset to inp, met droop at gain 32 at tt and reset_settle_cm, but the .op of
       some mismatch samples failed with the new keeper (IC8, doc/notes/island-bias.md).
     - Open. droop, droop_g64, droop_g64_cold and reset_settle_cm are in signoff/pending.
   * - W2
     - The keeper drove ctrl through 10 MOhm, fifty times the SC branch, and its pairs were linear
       over tens of mV, so the common mode sat 54 to 67 mV low at gain 64 full scale; the common mode
       also stepped at every ph2 edge (35 mV peak to peak).
     - major
     - Built and taken out again (IC8): keeper into ctrl through replica-biased PMOS pseudo-resistors
       (31 to 140 pS), degenerated pairs, and two Cs banks that change places at every edge, which
       brought cm_ripple to 1.5 to 6.1 mV and cm_shift_g64 to 1.1 mV
       (doc/notes/keeper-pseudo-resistor.md, doc/notes/common-mode-swing.md).
     - Open: cm_shift_g64, cm_shift_g64_cold, cm_ripple and gain_change in signoff/pending.
   * - W3
     - After a reset the output alternates by the islands' equilibrium difference over beta until the
       pseudo-resistors move them, up to 127 mV peak to peak at tt.
     - major
     - None in this design; the ripple-reduction loop is planned for it. The datasheet states it.
     - ripple_after_reset, reported from the offset_reset runs.
   * - N1
     - A resistor from each island to vcm multiplies the OTA's offset square wave by 1 + Rfb/Rb.
     - major
     - No conductance from an island to a fixed node while measuring: the pseudo-resistor sections are
       the only DC path of the islands, and the reset switches are open.
     - output_ripple_bound, read from the offset runs at tt, ss_hot and ff_cold.
   * - N2
     - An Rfb sized at the hot corner grows by four decades at -40 C.
     - critical
     - Rfb keeps its replica bias (7 to 16 GOhm over the corners) and was not raised.
     - The offset rows at ff_cold, 10 samples.
   * - N3
     - CI had no CPU margin left for the ripple-reduction loop.
     - major
     - Offset, supply and ripple decks one period shorter, each shown to move no figure by more than
       0.003 uV on the same five samples at tt. A clock hold of 19 devices saved 16 % of a gain run
       but was taken out again (IC9).
     - doc/notes/cpu-time.md, with the clean-clone CI run.
   * - T1
     - Raising the pseudo-resistance tenfold cut the droop tenfold but raised the output's 20 kHz
       fundamental with mismatch from 0.16 to 5.0 mV to 0.45 to 20 mV.
     - major
     - The resistance is not raised. 3 ms runs from the .op show the offset runs' square wave relaxing
       towards twice the OTA's offset, so what those runs read is mostly the .op's error at 10 GOhm
       nodes, which grows with the resistance (doc/notes/island-bias.md).
     - output_ripple_bound at most 5.5 mV over the offset runs.
   * - IC1
     - A capacitor from each midpoint to vss left the midpoints at 0 V after a supply ramp, and the
       startup run had not settled after 600 us.
     - major
     - The capacitors return to vcm.
     - The startup row, 105 us at every corner, with the repair in (taken out since, IC8).
   * - IC2
     - One capacitor between the two midpoints left the amplifier's .op unresolved at ss_hot at gains 8
       and 16.
     - major
     - The capacitors return to vcm, one per side.
     - gain_g8 and gain_g16 at ss_hot, with the repair in (taken out since, IC8).
   * - IC3
     - (With the low-pass of W1.) The midpoints kept the output common mode of the last measurement through a reset, and
       offset_reset rose to 15.2 uV at tt.
     - minor
     - The midpoints are reset to vcm with the islands.
     - offset_reset at tt, 1.4 to 2.9 uV over its five samples with the repair in.
   * - IC4
     - With the bridge side of Cin on inp, the bridge's own steps during a reset pull vcm through
       16 pF. A stiffer vcm divider (four 80 or 60 kOhm segments) let vcm recover within 11 us but
       left the .op unresolved on most mismatch samples at ss_hot.
     - minor
     - The 320 kOhm divider stays; the reset bench and the datasheet let rst fall 111 us after the
       bridge is on.
     - The reset bench's vcm check at rst falling; taken out with W1's repair.
   * - IC5
     - The keeper's pseudo-resistor bias hung from kout, or weaker than about 20 pS at ff_cold, left
       the .op unresolved at every corner.
     - major
     - The gate hangs one replica Vsg below vbn (doc/notes/keeper-pseudo-resistor.md).
     - The .op check of the static benches at every corner.
   * - IC9
     - With the 19-device hold, the startup run at tt stopped with "timestep too small" at node inp
       2 us into the ramp, and the model's static deck lost its .op at ff_cold and at tt at gain 8
       (clean-clone CI run of 2026-12-23).
     - major
     - The hold was taken out; the 62-device hold stays (doc/notes/clock-hold.md).
     - Open: N3's CPU saving is not made.
   * - IC6
     - An intermediate form of the new hold stopped ff_cold offset_reset sample 3 with "timestep too
       small" 1.8 ns into the rst edge.
     - minor
     - A long set device (doc/notes/clock-hold.md).
     - offset_reset at tt, and 60 short reset runs over four corners without a stop.
   * - IC7
     - The droop rows read from 2 us after each edge, where the loop is still settling from the charge
       that the feedback chopper draws from the outputs for Cfb and fp: with the low-pass of W1 they
       read 0.12 % at gain 32 at ss_hot and 0.58 % at gain 64 at tt, against a droop of 0.01 % and
       0.06 % read from 5 us.
     - major
     - None within this design: it needs a faster closed loop at gain 64 or less charge on fp.
     - droop rows in signoff/pending.
   * - IC8
     - With the low-pass of W1, the reset to inp and the new keeper, a whole sign-off run lost mismatch
       runs of offset, supply and ripple at ss_hot and ff_cold, the startup run and the model's static
       deck at ff_cold, each after gmin stepping failed and the transient fallback stopped.
     - critical
     - The new keeper, the low-pass and the reset to inp were taken out. A second run with the keeper
       alone lost runs the same way, so the keeper's weak path into ctrl is the likely cause; it is
       not traced.
     - The whole sign-off run of the landed tree, no run lost.
