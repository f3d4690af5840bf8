# Bridge supply after the amplifier

The amplifier assumes that the bridge excitation ramps with vdd, and the start-up row (105 us) is
measured that way. When the bridge supply comes up later, its common-mode step of vdd/2 reaches xp and
xn through the 8 pF input capacitors and lifts them far above their operating level. The PMOS input
pair then leaves its tail source little headroom, so the output comes up only as fast as the
pseudo-resistors bring xp and xn back down. The datasheet states this condition with the recovery
times below.

## Bench

benches/recovery.sp is the start-up bench with the bridge supply and the 2 mV/V imbalance ramped in
10 us from 200 us after vdd, and with the 4 ms PWL clock of benches/clock_long.inc. The run stops at
3955 us, at the last rising edge that leaves a whole period, and a second run of 605 us in the same
deck ramps the bridge with vdd as a reference. benches/records.toml holds the bench, which is judged by
no row of the sign-off, and `make recovery CORNER=tt` runs it.

toubra/recovery.py averages the output over every chop period and reports these figures:

| Figure | Meaning |
|---|---|
| recovery_us | from the start of the bridge ramp to the end of the first period after which every period mean stays within 1 % of the settled output |
| settled_mv | last period mean of the reference run |
| settled_ratio | settled_mv over 32 times the EMF |
| end_error_pct | last period mean of the late run against settled_mv |
| xp_peak_v, xp_end_v, xn_end_v | highest xp after the bridge ramp, and xp and xn over the last period of the late run |
| xp_reference_v | xp over the last period of the reference run |

The settled output is taken from the reference run because the late run's output still creeps at
3.9 ms. Its last period mean is 0.33 % low at tt, and judged against that last period the same
runs give 2005 us at tt and 1955 us at ss_cold, 250 us and 200 us short. The measurement fails when the last three period
means of either run spread by more than 0.1 %, when the late run does not end within 1 % of the
settled output, or when the bridge supply does not ramp at the scheduled time.

## Results

Both runs used `signoff sim benches/records.toml recovery` on the core's merged extraction, with the
bias, clocks and network as schematics, one ngspice thread each. Each took about 5 minutes.

| Corner | recovery_us | settled_mv | settled_ratio | end_error_pct | xp_peak_v | xp_end_v | xp_reference_v | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 2255 | 210.48 | 0.9966 | -0.33 | 2.41 | 1.93 | 1.67 | build/runs/recovery/tt |
| ss_cold | 2155 | 191.39 | 0.9968 | -0.23 | 2.22 | 1.69 | 1.53 | build/runs/recovery/ss_cold |

ss_cold recovers slightly faster than tt because its 3.0 V supply makes a smaller common-mode step.
Neither run stopped with "timestep too small". ss_hot, ff_cold, mismatch samples, other bridge delays
and the schematic core were not run.

## Waveforms

At tt, xp and xn rise from 0 V towards their operating level of 1.67 V through the pseudo-resistors
until the bridge ramps, and reach 0.83 V by then. The step lifts them to 2.41 V, and at 3.9 ms they are
still 0.26 V above the reference run. The output follows xp back, slowing down with it:

| Period from | tt output | tt xp | ss_cold output | ss_cold xp |
|---|---|---|---|---|
| 205 us | 66.7 mV | 2.35 V | 43.4 mV | 2.06 V |
| 505 us | 155.2 mV | 2.21 V | 143.6 mV | 1.91 V |
| 1005 us | 195.3 mV | 2.10 V | 178.3 mV | 1.83 V |
| 2005 us | 207.3 mV | 2.01 V | 188.8 mV | 1.75 V |
| 3005 us | 209.2 mV | 1.96 V | 190.5 mV | 1.71 V |
| 3905 us | 209.8 mV | 1.93 V | 190.9 mV | 1.69 V |

The output and xp are period means. While xp is high, the output droops by about 35 mV (30 mV at
ss_cold) over each half period at 3.9 ms, against 3 mV in the reference run, because the
pseudo-resistors carry much more current with 0.26 V across them. The period mean is not affected,
but a converter that samples once per period will see the droop.

## Earlier runs

The first runs of this case were copies of the start-up bench with both PWL sources delayed by 200 us.

- With Cin as 32 unit cells, the run stopped with "timestep too small ... trouble with node inp" at the
  305 us clock edge (time step 6e-20 s). With Cin as one plate per side it ran through, so the stop goes
  with the series resistance of the input capacitors, but its mechanism was not traced.
- With the 700 us clock of benches/clock.inc the run could not last long enough, and the start-up
  settling check failed because the output still moved over the last three periods.
