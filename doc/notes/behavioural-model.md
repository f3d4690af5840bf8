# Behavioural model

model/toubra.sv is a real-number model of the amplifier, run in Verilator with model/bench.sv as its
testbench. It follows the chopper as a commutating mixer with a square local oscillator m(t), +1 in
phase 1 and -1 in phase 2:

- The input chopper passes m (emf + charge offset) to the Cin plates and holds it through the gap.
- The capacitor network sets x = (Cin a - Cfb m vout + Q) / (Cin + Cfb + Cp), where Q is the charge held
  at x.
- The OTA is one pole, dvout/dt = 2 pi fp (A0 (mo (x + vos + kx vr) + kout vr) - vout), with the output
  chopper mo equal to m outside the gaps and 0 in them.
- The pseudo-resistors bleed Q toward the feedback node, dQ/dt = (-m vout - x) / R.
- Supply ripple vr reaches the chopped nodes through kx and folds with the square wave's harmonics
  (4/(n pi)), and reaches the output side through kout without folding.

Each step is solved exactly, because with A0 near 3e5 the closed loop is far faster than any fixed
step that forward Euler could follow. Steps are cut at the clock edges, so a 9 ns gap is kept on a
5 ns grid.

## Parameters

`python3 -m toubra.model bench`, the command bench `model` of signoff/toubra.toml, takes every
parameter from simulations at the corner, through the corner's header and netlist (the core from its
merged extraction):

| Parameter | Deck | How |
|---|---|---|
| A0, fp, vos | benches/model_static.sp | .ac of vout/vx with the choppers static in phase 1, and x at .op |
| kx, kout | benches/model_static.sp | .ac from vdd and the bridge supply in each static phase; the half difference of the two phases folds |
| Cin, Cfb, Cp | benches/model_caps.sp | ac currents at 20 kHz into a held xp, with the network and the core's pair apart |
| R | benches/model_caps.sp | .op current through one side's pseudo-resistors for 4 mV |
| duty, gap | benches/model_clock.sp | ph1 and ph2 crossings over the second period of a chopped run |
| charge offset | benches/gain.sp | intercept of the transistor gain run at -0.5 and +0.5 mV/V |

The first capacitance deck held every terminal of the core, which left the common-mode control line
without a DC path, and borrowed the bench harness, whose bridge and ADC nodes then floated. Its .op
failed. The deck now holds ctrl at its operating point too and drives clk and iref directly.

Debian's Verilator 5.032 stops on a WIDTHTRUNC warning where an associative array's exists() is used
as a condition, which 5.046 accepts. The testbench compares the result with 0, so both build it.

Every deck runs at the row's gain setting, which the capacitance deck turns into Cfb and Cp
(doc/notes/gain-settings.md).

It then runs the model through the gain bench's schedule and prints the model gain minus the
transistor gain. The model has no chopper-edge spike, so it reads about 0.03 dB high.

| Corner | Transistors | Model | Difference | Run |
|---|---|---|---|---|
| tt | 30.074 dB | 30.101 dB | +0.027 dB | build/model/tt/signoff |
| ss_hot | 30.072 dB | 30.106 dB | +0.035 dB | build/runs/model_corners |
| ss_cold | 30.081 dB | 30.107 dB | +0.026 dB | build/runs/model_corners |
| ff_cold | 30.073 dB | 30.095 dB | +0.022 dB | build/runs/model_corners |

## The held OTA offset

The first model started from zero state and predicted an offset of vos (2D - 1)(Cin + Cfb + Cp)/Cin
for a phase-1 share D, 23 uV for the -206 uV OTA offset of mismatch sample 2 at 45 % or 55 %. The
transistors moved by less than 1 uV there.

The cause is the operating point. With the choppers static in phase 1, the pseudo-resistors tie x to
the feedback node and the OTA nulls x + vos, so Cin and Cfb start out holding -vos, and chopping then
sees no offset but the Cfb share of it. In steady state the pseudo-resistors keep doing the same,
because the chopped offset at the output comes back through the feedback chopper as DC at fp. The
output then squares at plus and minus vos, and the residual is vos (2D - 1) Cfb/Cin, 32 times smaller.

The model now starts from the phase-1 operating point (from_op) and carries R (9.6 GOhm per side at
tt). The offset slopes against duty agree with the transistors (make model at tt, extracted core):

| OTA offset (sample) | Model | Transistors |
|---|---|---|
| -206 uV (2) | -0.129 uV per % | -0.143 uV per % |
| +178 uV (1) | +0.111 uV per % | +0.110 uV per % |
| 0 (nominal) | 0.000 uV per % | -0.010 uV per % |

The level of each sample's offset (2.2 uV and -0.57 uV at 50 %) comes from the mismatch of its
switches, which the nominal model does not carry.

The duty bench averages periods 3 and 4 after the operating point. A 4 ms copy of the deck (run once
at tt on both samples and not kept) showed the transistors' offset still creeping there, with a time
constant near 1 ms, to slopes of -0.20 and +0.13 uV per %, 1.4 and 1.2 times the short figures. The
model reaches its steady state within two periods and does not show this creep, so its duty slope is
the short-run one. At 50 % the creep was below 0.03 uV, so the offset row is not affected.

## Duty slopes after the gain settings and the reset

`make model CORNER=tt` of 2026-12-22, on the tree with the gain settings, the reset and its
hold-driven switches (extracted core, build/model/tt), no longer agrees. The mismatch samples are
new draws, because the devices added to the clocks block and the network redraw every later
device's mismatch:

| OTA offset (sample) | Model | Transistors |
|---|---|---|
| -417.4 uV (2) | -0.262 uV per % | -0.044 uV per % |
| +77.8 uV (1) | +0.049 uV per % | -0.046 uV per % |
| 0 (nominal) | 0.000 uV per % | +0.046 uV per % |

The transistors' slope is now about 0.045 uV per % in size whatever the OTA offset, while the held
offset (vos Cfb/Cin per unit of phase-1 share) gives the model's -0.26 uV per % on sample 2. One
hand run of sample 2 at 45 % and 55 % with the reset switches' gates held at -0.5 V instead of vss
(a voltage source in a copy of the deck, so no device and no mismatch draw changed) read -2.718
and -3.638 uV against -3.383 and -2.945 uV, a slope of +0.092 uV per %. The off reset switches on
xp and xn, whose drains sit about 20 mV from vcm on islands held by 10 GOhm, therefore move the
offset by up to 0.7 uV and its slope against duty, which the model does not carry. The cause of the
rest of the difference has not been traced, and the model was not changed. The offset rows are
judged on the transistors and met (3.29 uV worst over 30 samples), and the model row (gain) is not
affected.

## Ripple fold

With 20 mV on vdd and the bridge supply, synchronous with the clock, the model and the transistors
(nominal, extracted core, make model at tt) read 0.116 and 0.119 uV at 60 kHz and 0.012 and 0.017 uV at
420 kHz. At 1 MHz, an even harmonic, the model folds nothing (4e-5 uV) and the transistors 0.0015 uV,
through the 9 ns gap and the unequal phases that the model's square wave only partly carries. The
largest fold in the model is at the fundamental, 0.37 uV.

## Run time

Verilator builds the model in about 11 s. The model bench takes 100 s of one core at each corner, of
which the transistor gain run is 40 s and the static, capacitance and clock decks 50 s. `make model`
at tt took the model bench, three ripple runs, nine duty runs and 17 s of model records.

## Feedback low-pass

The network now holds each island through two pseudo-resistor sections with a capacitor between the
two midpoints (doc/notes/island-bias.md), while the model still carries one resistor per side from x to
the feedback node. The model therefore keeps the first design's droop through each half period, about
1 % of the output at gain 32, which the transistors no longer show. The period means and so the gain
are not affected: the model bench at tt on the new network read +0.030, +0.023 and +0.036 dB at gains
32, 8 and 64 (signoff sim of the model bench, extracted core), against +0.031, +0.023 and +0.038 dB
before. The midpoint and its capacitor have not been added to the model.
