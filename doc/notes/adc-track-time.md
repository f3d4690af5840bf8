# ADC track time

A sampling ADC that resets its 2 pF capacitors to mid-scale and then connects them to outp and outn
takes a full-scale charge step from the amplifier at every sampling instant. The track bench measures
how long the capacitors must track before their differential voltage is within 0.1 % and 0.01 % of
full scale (gain times the 2 mV/V EMF).

## Bench

benches/track.sp loads the outputs through its own switches instead of the harness's fixed
capacitors, so it includes benches/harness_unloaded.spice, and benches/harness.spice adds the fixed
capacitors to that for every other bench. Each capacitor has three sg13_hv transmission gates, driven
by benches/sampling.inc (written by benches/clock_edges.py):

| Switch | Size | On, after each clk edge |
|---|---|---|
| track, outp or outn to the capacitor | 8 u / 16 u, about 340 Ohm | 12.5 to 24.5 us |
| reset, vdd/2 to the capacitor | 2 u / 4 u | 1 to 11.5 us, sampled run only |
| copy, ideal copy of the output to the capacitor | 2 u / 4 u | 24.5 to 37.5 us, reference run only |

The bridge is stepped to +2 mV/V after the first clk edge. The deck runs twice. In the sampled run
the capacitors are reset, and in the reference run they hold a copy of their output between the
windows, so they join the output with no step. The error is the sampled run's capacitor voltage less
the reference run's, and the droop through the half period cancels in it. toubra/track.py reads the
last four windows (105 to 205 us):

| Figure | Meaning |
|---|---|
| track_1000ppm_us, track_100ppm_us | worst time from the switch closing until the error stays within the band to the end of the window; inf (shown as none) if some window ends outside it |
| end_error_ppm | worst error 10 ns before the switch opens |
| pair_end_error_ppm | the same, averaged over two neighbouring windows |
| kick_mv | largest error in a window |

`make track` runs gains 8 and 64 at tt. Each run takes about 57 s (two transients of 205 us).

## Two operating points

The first reference run held its capacitors on the outputs from the start, so its circuit at the
operating point differed from the sampled run's. The two operating points then differed by 0.17 mV
of differential output, within reltol, and the chopping carried that as a square wave, so the
error at gain 8 sat at plus or minus 0.165 mV (3100 ppm) in alternate windows. Every gate now has the
same level at time zero in both runs, so they share one operating point and the gain-8 error falls to
0.3 uV.

The reset and copy sources were first B-sources selected by the deck parameter, and with them the
operating point failed in both runs. Linear E-sources and a fixed vdd/2 source converge.

## Gain 64

At gain 8 the error is within 100 ppm 0.56 us after the switch closes. At gain 64 it passes within
0.1 % after 3.2 to 3.6 us and through zero near 4 us, then grows to +0.33 mV (780 ppm) by the end of
the windows that follow a falling clk edge and +0.64 mV (1520 ppm) after a rising one, so neither band
holds to the end of every window. The islands xp and xn end each kick within 0.2 uV of the reference
run, while fp and fn, and the output, stay off by up to 0.7 mV, changing sign at each chop edge. An
extra 0.09 fC on the 125 fF feedback unit accounts for it, which is the charge that the pseudo-resistor
across Cfb leaks in about 1 us at the droop rate (0.85 mV/us at the output). Leakage that falls while
the output recovers from the kick would leave such a charge, but that was not shown. No fix has been
tried.

## After the hold-driven reset switches

`make track` of 2026-12-22 (build/runs/track/tt, extracted core), with the reset switches driven by the
clock driver's hold and 40 fF on the harness clock line, read at gain 8 0.45 us to 0.1 % and 0.56 us to
0.01 % (7 ppm as the switch opens), and at gain 64 neither band held to the end of every window, with
1515 ppm as the switch opens and 1186 ppm for the mean of two half periods.
