# Clock hold

This hold was built and checked at tt, ss_cold and ff_cold in the reset bench, and then taken out of the
landed design. In a clean-clone CI run with it (and 60 fF on the bench clock line), the startup run at tt
stopped with "timestep too small" at node inp 2 us into the supply ramp, and the model bench's static deck
failed its .op at ff_cold and at tt at gain 8, where the latch sits with a static clock. With 40 fF, a
whole run with it lost ripple at ff_cold sample 10 to the same kind of stop at a clk edge. The netlist is
in the history of spice/clocks.spice.

The hold of the clock driver (RESET HOLD in spice/clocks.spice) is now a set-reset latch with one
stored bit, 15 devices in place of the two master-slave flops, their clock gate, the eight preset
capacitors and the hold driver. With the four hold inputs of the NOR latches it has 19 devices, against
62 before.

## Design

While rst is high an NMOS pass gate copies clk_bar onto stored_bar, and an inverter with a weak keeper
holds that value once rst falls, so stored is the level of clk when rst fell. rst also pulls release
low through the set device, and hold, the inverse of release, rises. A weak inverter from hold back to
release closes the latch.

release is cleared through a PMOS stack from vdd. Its first device conducts only with rst low, and
behind it are two branches:

| Branch | Clock gate | Stored gate | Releases on |
|---|---|---|---|
| rise | clk_bar | stored | the first rising edge, when clk was low as rst fell |
| fall | clk_true | stored_bar | the first falling edge, when clk was high as rst fell |

hold therefore falls at the first clk edge of either direction after rst falls, and a rst pulse that
holds no edge also ends on one. The fall branch takes clk_true rather than clk, because clk_true falls
only after clk_bar has risen, so latch1 stays low as hold falls and the restart cannot begin with a
sliver of phase 1.

In normal operation (rst low, hold low) stored, stored_bar and release do not switch. The clock gates
sit at the vdd end of each branch, so the inner nodes of the stack see only coupling from those gates. Over the
normal clock run at tt, hold moves between -12.3 and +5.6 mV, against -10.2 and +6.0 mV with the flops.
clk itself carries no gate of the hold any more. clk_bar and clk_true carry one 0.6 um PMOS gate each,
and clk_bar also the junction of the pass gate.

## Power-up

The latch comes up released when stored comes up low, because with clk high a low stored clears
release through the rise branch, and the static benches hold clk high. stored_bar therefore has the
stronger pull-up (its keeper PMOS is 0.6/0.45 um, the PMOS of the stored inverter 0.3/2 um). No preset
capacitor is needed.

On a scratch bench of the clocks block alone (phase lines loaded with 0.5 pF, seven NMOS gates for the
reset switches on hold, not kept), the .op with rst low and clk high and supply ramps of 1, 10 and
100 us came up released at tt, ss_cold, ff_cold, ss_hot and ff_hot. In the startup bench at tt
(build/runs/hold_probe_startup_tt, the startup deck with hold saved), hold peaks at 0.44 V while vdd
is at 0.67 V and is below a tenth of vdd from 2.1 us on, and the clock runs from the first edge.

## Device count

| Part | Before | After |
|---|---|---|
| RESET HOLD section | 58 (8 of them capacitors) | 15 |
| hold inputs of the NOR latches | 4 | 4 |
| hold, total | 62 | 19 |
| clocks block | 98 | 55 |
| instances in the cells of one amplifier run | 274 | 231 |

## Checks

Every run used `signoff sim` on the core's merged extraction with the other blocks as schematics. The
before runs were made from an unchanged copy of the tree. Run folders are under build/runs, with
`_before` for the unchanged tree.

Reset around rst at tt, read from reset.dat of a copy of the reset deck that also saves hold
(hold_probe_reset_tt):

| Event | Before | After |
|---|---|---|
| hold rises, after rst crosses half of vdd | 5.67 ns | 1.80 ns |
| ph2 falls | 15.0116 us | 15.0078 us |
| ph1, ph2 highest while held | 0.7 mV, 1.3 mV | 2.8 mV, 0.9 mV |
| hold falls (clk falls at 55 us) | 55.0016 us | 55.0017 us |
| ph2 rises, first phase | 55.0023 us | 55.0023 us |

| Figure | Corner | Before | After | Run folder |
|---|---|---|---|---|
| reset_settle | tt | 75.5 us | 75.5 us | reset_tt |
| gain_change | tt | 76.5 us | 76.5 us | reset_tt |
| first_phase_us, first phase | tt | 24.902 us, phase 2 | 24.902 us, phase 2 | reset_tt |
| offset_reset, 5 samples | tt | 0.23 to 7.66 uV | 1.34 to 6.79 uV | offset_reset_tt |
| offset_uv without mismatch | tt | 0.0059 uV | 0.0055 uV | offset_reset_tt |
| reset_settle, gain_change | ss_cold | 75.5 us, 76 us | 75.5 us, 76 us | reset_ss_cold |
| offset_reset, 5 samples | ss_cold | 0.16 to 6.99 uV | 1.30 to 7.08 uV | reset_ss_cold |
| reset_settle, gain_change | ff_cold | 75.5 us, 76 us | 75.5 us, 76 us | reset_ff_cold |
| offset_reset, 5 samples | ff_cold | 0.86 to 5.31 uV | 0.82 to 5.00 uV | reset_ff_cold |
| gain | tt | 30.0664 dB | 30.0664 dB | gain_tt |
| gain_g8, gain_g16, gain_g64 | tt | 18.0379, 24.0543, 36.0757 dB | the same | gain_tt |
| function_g64 | tt | 36.0736 dB | 36.0737 dB | gain_tt |
| output_ripple (reported) | tt | 0.201 mV | 0.252 mV | gain_tt |
| startup | tt | 105 us | 105 us | startup_tt |
| power | tt | 350.73 uW | 350.73 uW | power_tt |
| ota_gain | ss_hot | 102.95 dB | 102.95 dB | ota_ss_hot |
| noise | tt | 19.49 nV/rtHz | 19.49 nV/rtHz | noise_tt |
| bandwidth, stability_dm, stability_cm | tt | 587.1 kHz, 88.32 deg, 82.26 deg | the same | loop_bandwidth_tt |

The samples of offset_reset are not the same draws before and after, because removing devices from
the clocks block redraws the mismatch of every later device. In the `--at imbalance=0` run the rows
reset_settle and gain_change print no value, before as after, because that setting has no imbalance
to settle to. The reported output ripple moves with the edges by fractions of a nanosecond, as it did
when the hold was added. With the patch tests/faults/ph1b_from_drive1.patch applied, ota_gain at
ss_hot reads -55.6 dB as before (fault_ph1b_ota_ss_hot).

The normal clock (benches/model_clock.sp on the netlist of each run, rst low):

| Corner | ph1 width | ph2 width | Gap 1 to 2, 2 to 1 | Run folder |
|---|---|---|---|---|
| tt, before | 24990.858 ns | 24991.093 ns | 9.032 ns, 9.018 ns | clock_tt_before |
| tt, after | 24990.857 ns | 24991.085 ns | 9.037 ns, 9.018 ns | clock_tt |
| ss_cold, before | 24991.331 ns | 24991.589 ns | 8.553 ns, 8.528 ns | clock_ss_cold_before |
| ss_cold, after | 24991.334 ns | 24991.586 ns | 8.553 ns, 8.527 ns | clock_ss_cold |
| ff_cold, before | 24993.472 ns | 24993.725 ns | 6.409 ns, 6.393 ns | clock_ff_cold_before |
| ff_cold, after | 24993.473 ns | 24993.732 ns | 6.407 ns, 6.390 ns | clock_ff_cold |

The vcm records of `make reset-records` (reset_record with the bridge on until 40 us), in
reset_records_vcm:

| Corner | vcm_peak_mv, before | vcm_recovery_us, before | vcm_peak_mv, after | vcm_recovery_us, after |
|---|---|---|---|---|
| tt | 1.28 | 0.68 | 1.17 | 0.01 |
| ss_hot | 1.97 | 2.58 | 1.88 | 2.45 |
| ss_cold | 2.13 | 2.99 | 1.94 | 2.71 |
| ff_cold | 1.51 | 0.03 | 1.39 | 0.03 |

## CPU time

One gain run at tt (the 505 us deck of gain_tt, tt folder), run alone with plain ngspice and the same
start-up file, three times each and alternating, with no other run of ours on the machine
(cpu_gain_tt_before, cpu_gain_tt_after):

| | Before | After |
|---|---|---|
| user CPU, three runs | 58.2, 56.0, 55.4 s | 49.5, 47.1, 46.6 s |
| mean | 56.5 s | 47.7 s |
| matrix load time, mean | 44.3 s | 37.3 s |
| Newton iterations, accepted time points | 48791, 14429 | 48896, 14440 |

A run costs about 16 % less. Both netlists take the same time points to within 0.1 %, since the old
flops were already still in normal operation, so the saving is the evaluation of the removed devices.
This is less than the quarter of a gain run that doc/notes/cpu-time.md put on the hold, which came from
single runs of a 155 us deck. We have not traced the difference.

## Failures met

### Held after a supply ramp

The first version passed clk itself onto stored. On the scratch bench it came up held after every
supply ramp at every corner, because stored drives two PMOS gates, which couple it to vdd, and it rose
before its inverter could pull it low. We now pass clk_bar onto stored_bar, whose PMOS-gate coupling
pulls it the right way, and give the stored inverter a strong NMOS (low threshold for the passed high)
and a weak PMOS.

### Held at the operating point

With stored_bar's keeper PMOS at 0.3/2 um and the stored inverter's PMOS at 0.6/0.45 um, every ramp
came up released but every .op came up held, since gmin stepping lifts the node with the stronger
pull-up first. The two PMOS sizes were swapped, and both cases came up released at the five corners.

### Simulator stop at the rst edge

With a 1/0.45 um set device, gear stopped with "timestep too small ... trouble with node inp" 1.8 ns
into the rst edge in sample 3 of offset_reset at ff_cold, while release was starting to fall and the
amplifier was quiet. Runs of the reset deck up to 15.3 us, seeds 1 to 10 at tt and ff_cold, stopped
once in 20 with hold driver PMOS widths of 1.2 um and 2.5 um and never with the flops. A 0.6/2 um set
device, still five times the keeper, lets release fall more slowly. It stopped in none of 60 runs
(seeds 1 to 20 at tt and ff_cold, 1 to 10 at ss_cold and ss_hot), and every sign-off run above ran
through. hold now rises 1.8 ns after rst crosses half of vdd at tt, and at most 3.6 ns at ss_hot. The
stop itself was not traced inside ngspice.
