# Input reset

This note records the reset as it was first built. Three parts have changed since: the hold is now a
set-reset latch of 19 devices (doc/notes/clock-hold.md), the bridge side of Cin is tied to inp instead
of vcm while hold is high, and the vcm divider is four 60 kOhm segments instead of 320 kOhm
(doc/notes/island-bias.md). The vcm figures below are those of the first design.

While rst is high the clock driver holds ph1 and ph2 low, and the reset switches of the network tie
ap, an, xp, xn, fp and fn to vcm and join outp to outn. The switches are driven by the clock driver's
hold, not by rst, so after rst falls they stay closed until the next clk edge of either direction,
where the clock restarts. The first phase after a reset is a whole phase 1 after a rising edge or a
whole phase 2 after a falling one, at most 25 us after rst falls.

## Clock hold

spice/clocks.spice gains a third input, hold, on both NOR latches. hold rises with rst (about 6 ns at
tt) and falls at the first clk edge with rst low. It comes from two master-slave flops, one taking
the rising and one the falling clk edge, clocked by their own pair of inverters, so the loads of
clk_bar and clk_true are as before. hold is the NOR of their two released outputs, so whichever
flop sees its edge first releases the clock. rst sets every latch of both flops directly, so a
pulse of rst that contains no clk edge also ends on one. The hold PMOS sits at the vdd end of each latch's pull-up stack and is 12 um wide,
so the two original devices keep their sizes and the stack keeps its resistance.

The normal clock at tt (model_clock.sp, rst low) before and after the change:

| Figure | Before | After |
|---|---|---|
| ph1 width | 24990.876 ns | 24990.856 ns |
| ph2 width | 24991.118 ns | 24991.101 ns |
| gap | 9.006 ns | 9.028 ns |
| duty | 0.4999978 | 0.4999979 |
| ph1 rise and fall, 10 to 90 % | 0.672 ns, 0.603 ns | 0.672 ns, 0.603 ns |
| gain.gain_db | 30.0664 dB | 30.0664 dB |
| gain.ripple_mv (reported) | 0.396 mV | 0.107 mV |
| ota.gain_db at ss_hot | 103.0 dB | 102.95 dB |
| startup.settle_us at tt and ss_cold | 105 us | 105 us |

The reported output ripple moves with the edges by a fraction of a nanosecond, as the half-period
means differ by only 0.1 to 0.3 mV at the output. The planted fault ph1b_from_drive1 was regenerated on the new line numbers and still reads -55.6 dB
at ss_hot.

## Power-up state of the hold flop

The flop is bistable whenever clk is static, and every static bench holds clk high, where a held
clock would leave the OTA without gain. The .op came out released at every corner and over the 10
fixed-seed samples at tt, ss_hot and ff_cold. A supply ramp with rst low did not, since the first
version came up held at every corner after a 10 us ramp, and then at ss_cold alone once the keeper
pull-ups were made weak. In weak inversion every NOR settles low, which is the held state, and at
-40 C the nodes follow their junction capacitance to vdd.

We fixed it by skewing both latches towards the released state (weak keeper pull-ups, NOR gates with
strong PMOS stacks and weak NMOS) and by adding a 14 fF cap_cmim from master and held to vss and from
master_bar and hold_bar to vdd. The flop then powers up released at tt, ss_hot, ss_cold, ff_cold,
ff_hot, ss_hot_high and tt_wcs with 1 us and 100 us ramps, and at the four sign-off corners with
10 us. A chip whose logic asserts rst at power-up does not depend on this.

## Benches

benches/reset.sp takes the .op with the bridge balanced, steps the 2 mV/V imbalance on at 1 us, and
raises rst at 15 us with the amplifier at full scale. The bridge supply ramps to 0 V from 16 us and
back from 18 us (1 us ramps), rst falls at 25 us, and the clock restarts at 30 us. g1 g0 change from
gain_before to gain 2 us before rst rises, so the reset also clears what the bank switches leave on
the islands. toubra/reset.py reads the run:

| Figure | Meaning |
|---|---|
| first_phase_us | from rst falling to the first ph1 rising edge, after checking that ph1 and ph2 stayed low since rst rose and that the first phase is whole |
| vcm_at_fall_mv | vcm over the last 0.5 us before rst falls, against its mean over the 2 us before rst rose |
| vcm_recovery_us, vcm_peak_mv | last time vcm is 1 mV or more from that level after rst rises, and its largest step, printed only where the bridge stays on long enough |
| settle_us | from rst falling to the end of the first one-period window (windows every 0.5 us) from which every window mean stays within 0.1 % of full scale of the settled value |
| phase_settle_us | the same from the first phase |
| settled_mv, settled_ratio | mean of the last whole period, and that over gain times the EMF |
| offset_uv | input-referred mean of the first two whole periods from the first phase, bridge balanced |

Full scale is the output of 2 mV/V at gain 32, 64 mV per volt of bridge supply, at every gain. The
measurement fails when rst falls with vcm 1 mV or more from its level, when the clock is not held or
restarts with phase 2 or a short phase, when the last three period means spread by more than half the
band, or when the EMF is missing.

The windows slide, so settle_us is what a converter averaging one period at any phase would see. It
cannot be less than one period after the first phase.

## Release on a rising edge only

The first hold flop took the rising clk edge alone, so the first phase came up to one period after
rst fell. The row then read 55.5 us with rst falling 5 us before a rising edge, but rst falling just
after one gives about 100.5 us, over the 100 us of reset_settle. The falling-edge flop was added, and
the row now lets rst fall 0.1 us after a rising edge (30.1 us), the latest release: the clock
restarts with phase 2 at 55 us and reset_settle reads 75.5 us at tt and at ss_cold, gain_change
76.5 us at tt (signoff sim in the reset worktree, extracted core).

## Reset switches driven by rst

The switches were first driven by rst itself, so they opened when rst fell while the clock stayed
held until the next clk edge. For up to half a period the islands and the outputs were then free in
the gap state, with no feedback and the outputs no longer joined. In the clean-clone CI run of that
tree, offset_reset read 90.0 uV on mismatch sample 3 (5 values from 6.6 to 90.0 uV), over the 50 uV
limit. The network now takes hold from the clock driver in place of rst, so the switches open at the
clk edge that restarts the clock. The whole sign-off run of signoff/toubra.toml on 2026-12-22
(build/signoff/toubra, extracted core) then read offset_reset 0.23 to 7.66 uV over its five samples
(the two devices added to the clocks block redraw the mismatch, so these are not the same draws), with reset_settle 75.5 us at tt and ss_cold and gain_change 76.5 us.

The same change made the flops of the hold clocked through a NAND of clk and hold, so that they
are clocked only while the clock is held and stay still at the chop edges in normal operation. Its
two more gates on clk brought back a simulator stop at ff_cold, which the note on the clock edge
load describes.

## Minimum high time

vcm is the tap of the bias divider (320 kOhm from the tap, 3.9 pF). The record run keeps the bridge on
until 40 us, so the recovery from the charge of rst rising is seen alone. The first records were made
with the switches driven by rst and released on a rising clk edge only; the second are from
`make reset-records` of 2026-12-22 with the switches driven by hold (build/runs/reset_records/vcm,
extracted core):

| Corner | vcm_peak_mv, first | vcm_recovery_us, first | vcm_peak_mv, hold | vcm_recovery_us, hold |
|---|---|---|---|---|
| tt | 3.69 | 2.90 | 1.28 | 0.68 |
| ss_hot | 3.95 | 3.99 | 1.97 | 2.58 |
| ss_cold | 4.13 | 4.94 | 2.13 | 2.99 |
| ff_cold | 4.83 | 2.09 | 1.51 | 0.03 |

Switching the bridge on while rst is high moved vcm by about 1.3 mV through the open input chopper
in the first records, which recovered within about 2 us. We set the minimum high time of rst to
10 us, which also has rst fall at least 5 us after the bridge has come on, and kept it with the
smaller steps of the hold-driven switches. The reset deck uses exactly that.

## Results

Each run used `signoff sim` on the core's merged extraction with the other blocks as schematics.
The rows come from the whole sign-off run of signoff/toubra.toml on 2026-12-22 (build/signoff/toubra)
and the records from `make reset-records` of the same day (build/runs/reset_records), both with the
switches driven by hold and the release on either clk edge.

| Figure | tt | ss_cold | Run folder |
|---|---|---|---|
| reset_settle (settle_us) | 75.5 us | 75.5 us | build/signoff/toubra/spec/reset/tt, ss_cold |
| gain_change (settle_us, 32 to 64, 1 mV/V) | 76.5 us | | build/signoff/toubra/spec/reset/tt_gain_64_gain_before_32_imbalance_1 |
| offset_reset, 5 samples | 0.23 to 7.66 uV | | build/signoff/toubra/spec/reset/tt_imbalance_0_tstop_160u_sample_N |
| rst falling 5 us after the bridge comes on (settle_us) | 55.5 us | 55.5 us | build/runs/reset_records/bridge_5us |
| late bridge supply with the reset (recovery_us) | 105 us | 105 us | build/runs/reset_records/recovery |

reset_settle lets rst fall 0.1 us after a rising clk edge, the latest release, so its settling
includes 24.9 us of waiting for the next edge; the bridge_5us record lets rst fall 5 us before a
rising edge. The late bridge recovers in 105 us with the reset held from power-up until 220 us,
against 2205 us at tt and 2155 us at ss_cold without it (`make recovery` of the same day).

The offset after a reset is up to twice the offset row's (3.16 uV worst at tt over 10 samples). The
islands are released at vcm, 20 mV below the level that the pseudo-resistors hold them at, and the
mismatch of the pseudo-resistors and the input pair turns that step into a differential error for
the first periods. We have not traced it further, and it stays below a sixth of the limit.

## Gain change

With g1 g0 changed 2 us after rst rose, rst fell with vcm 1.4 mV (tt) and 5.6 mV (ss_cold) from its
level. The bank switches move a bottom plate between fp and vss while fp is tied to vcm, and 125 fF
at 1.65 V is more than vcm recovers in 8 us. The bench now changes the gain 2 us before rst rises,
so the charge lands on the islands and the reset clears it. The datasheet sequence is the same: set
g1 g0, then reset. At gain 64 and 2 mV/V the output (422 mV) left the common mode 70 mV low and did
not settle within the run, so the row uses 1 mV/V, the full scale at gain 64.

The first offset_reset samples (8.1 to 23.3 uV at tt, 5.9 to 21.4 uV at ss_cold) and the first
records were run with the rising-edge release and the switches driven by rst; the results above
replace them.

## Common mode at gain 64 and full scale

The gain bench at gain 64 and tt, with the output common mode saved (a copy of benches/gain.sp, not
kept), shows the common mode 12 mV below vcm when the bridge is balanced, 38 mV below at +-0.5 mV/V
and 66.7 mV below at +-2 mV/V, while the CMFB control line moves by under 0.5 mV. The reset bench's
settling check, which also asks the common mode to be within 50 mV of vcm, therefore never settles
at gain 64 and 2 mV/V. This is the amplifier in normal operation, not the reset. The cause has not
been traced, and gain_change runs at 1 mV/V.
