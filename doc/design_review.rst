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
     - At gain 64 the sampled output leaves a residual that grows through the half period, up to
       1515 ppm of full scale as the switch opens, so no track time holds 0.1 % or 0.01 % to the end
       of every window.
     - minor
     - None; the cause has not been traced.
     - Open. `make track` records it, and the datasheet states it.
   * - MC9
     - At gain 64 and 2 mV/V the output common mode sits 66.7 mV below vcm at tt, so the reset
       bench's settling check (common mode within 50 mV) never settles there.
     - minor
     - None; the cause has not been traced. gain_change runs at 1 mV/V, which gives the
       gain-32 full-scale output.
     - Open (doc/notes/input-reset.md).
   * - MC10
     - The duty slopes of `make model` at tt no longer agree with the transistors: -0.262 uV per % in
       the model against -0.044 uV per % on mismatch sample 2 (OTA offset -417 uV), and the
       transistors show about 0.045 uV per % at every OTA offset. Holding the off reset switches'
       gates at -0.5 V moved that sample's offset by up to 0.7 uV and its slope to +0.092 uV per %.
     - minor
     - None; the model does not carry the off switches' leakage, and the rest is not traced.
     - Open (doc/notes/behavioural-model.md). The offset rows, judged on the transistors, are met.
