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
