# Series resistance of the input capacitors

Each Cin is one cap_cmim plate of 73 um by 73 um (8005 fF), and each Cfb one plate of 12.86 um by
12.86 um (250.1 fF). With the kit's 40 aF/um edge term the ratio is 32.004 (30.104 dB). The kit draws
one mismatch value per instance, scaled by 1/sqrt(area), so the single plate has the same spread
(0.014 % sigma) as the sum of 32 separate unit cells.

## Failure

With Cin built as 32 unit cells of the Cfb plate, 2 of 30 offset samples at ff_cold (samples 9 and 10)
lost their .op in every sign-off run. Dynamic gmin, true gmin and source stepping failed, then the
transient .op stopped with "timestep too small ... trouble with node inp". Adding or removing the
.nodeset line, or any solver option, only moved the failure to other samples (removing the .nodeset
lost samples 16 and 27 of seeds 1 to 40 instead).

## Cause

The kit's cap_cmim puts a 55 mOhm resistor between its top plate and the capacitor. With 32 Cin units
and Cfb on xp, the node is tied by 33 such resistors (600 S in all) to 33 internal nodes that have no
other DC path, while its only DC path to the rest of the circuit is the 1e-10 S of the pseudo-resistor.
Once the solver eliminates the internal nodes, the conductance left at xp is a difference of sums near
600 S, which rounds at about 1e-13 S in double precision. That is a 0.1 % error on the pseudo-resistor
and leaves v(xp) wrong by millivolts. Because the pseudo-resistor and its level shifters change their
conductance from one Newton iteration to the next, the error changes too, and xp does not settle
within reltol (0.18 mV at 1.8 V). The Newton iterations themselves were not traced, and the runs below
are what the cause rests on.

The error shows in the samples that did converge. No DC current flows in the pseudo-resistor, so xp
must equal fp to within microvolts, but the converged .op had them up to 5.9 mV apart.

## What was run

Every variant ran the .op alone on the deck that signoff wrote for offset at ff_cold, sample 9, with
the seed set from 1 to 40 (plain ngspice, one thread). A sample counts as lost when gmin and source
stepping both fail. The variants with ideal parts only located the cause and are not design options.

| Network | Lost of 40 | Largest xp - fp | Median xp - fp |
|---|---|---|---|
| 32 Cin units, as before | 3 (9, 16, 33), and 10 reached only by the transient .op | 5.9 mV | 1.07 mV |
| ideal capacitors in place of cap_cmim | 0 | | |
| cap_cmim copy with 1 kOhm in place of 55 mOhm | 0 | 0.002 mV | 0.000 mV |
| cap_cmim copy with 55 mOhm | 2 (6, 30), and 35 reached only by the transient .op | | |
| linear 10 GOhm in place of each pseudo-resistor | 0 | | |
| ideal level shifters (B sources) | 0 | 3.8 mV | 1.2 mV |
| level shifters at 10 times the current, same resistance | 1 (10) | | |
| bench ground at mid-supply, so that xp sits near 0 V | 8 | 0.038 mV | 0.002 mV |
| one 8 pF Cin plate | 0, and 0 of 80 more (seeds 41 to 120) | 0.63 mV | 0.08 mV |

The 1 kOhm copy keeps every internal node and converges, so the count of nodes is not the cause. The
mid-supply ground shrinks the error, because the pivot error scales with v(xp), but the gmin steps then
pull every node towards mid-supply and lose more samples. Stiffer level shifters help only in part.

## Fix

Cin is one 8 pF plate on each side, so that xp carries two series resistors (36 S) in place of 33.
The plate side is set so that the ratio stays 32 at the nominal capacitance per area. Over the bcs
and wcs corners (area capacitance +-10 %) the ratio moves by +-0.07 % (+-0.006 dB), because the edge
term is 0.15 % of the plate and 0.82 % of the Cfb cell. The bottom-plate estimate on ap/an falls from
55 fF to 47 fF.

Note that one plate gives up the unit-cell match against edge etch, which the kit model does not
carry. An edge bias of 50 nm would move the ratio by 0.64 %, inside the 0.7 % that the gain budget
holds for the capacitor perimeter. The network stays schematic in this project.

## Runs with the fix

Every run below used `-j 4` or fewer on a shared 8-core machine. `--samples 10` gives every bench ten
mismatch samples at each corner besides its nominal run, and offset and ripple run the samples alone.

| Command | Runs | Lost | Worst figure |
|---|---|---|---|
| `make mc BENCH=offset CORNER=ff_cold N=100 VIEW=schematic` | 100 | 0 | offset 2.73 uV, sample 73 |
| `signoff sim signoff/toubra.toml gain offset ripple bandwidth noise loop startup power --corner tt,ff_cold --samples 10` | 172 | 0 | offset 2.97 uV (tt sample 10), ripple 0.029 uV (tt sample 3) |
| `signoff sim signoff/toubra.toml gain bandwidth noise ota loop --corner ss_hot,ss_cold --samples 0` | 10 | 0 | bandwidth 538 kHz, noise 21.2 nV/rtHz, ota 103.3 dB (ss_hot) |
| `signoff sim signoff/toubra.toml supply --corner ff_cold --samples 10` | 10 | 0 | offset_supply 0.064 uV, sample 2 |
| `signoff sim signoff/toubra.toml offset supply ripple --corner ss_hot --samples 10` | 30 | 0 | offset 3.17 uV (sample 10), offset_supply 0.087 uV, ripple 0.034 uV |
| `signoff sim signoff/toubra.toml supply --corner tt --samples 10` | 10 | 0 | offset_supply 0.079 uV, sample 2 |

The 100 samples took 684 s of wall time and 2678 s of CPU time (27 s a sample). Every other row
that these runs reach is met, and the gain stays at 30.076 to 30.084 dB over the four corners.
