# Simulator tolerance

Every deck runs with `.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500`, with ngspice's
default abstol (1 pA) and vntol (1 uV).

## Choice

The offset, supply and ripple rows must read below 1 uV on the schematic at tt without mismatch,
because anything above that floor is numerical and not circuit. With reltol = 1e-4 the final benches
read:

| Bench | Figure at tt, nominal models | Figure at ff_cold, nominal models |
|---|---|---|
| offset | 0.0074 uV | 0.0020 uV |
| supply | 0.00009 uV | 0.00016 uV |
| ripple | 0.00047 uV | 0.00090 uV |

With Cin as 32 unit cells the same benches read 0.21 and 0.045 uV (offset), 0.0012 and 0.039 uV
(supply) and 0.015 and 0.017 uV (ripple). The drop comes with the .op, which then left millivolts
of error on xp and xn. The chopping carried that error to the output as a chop-rate square wave, 3.96 mV
peak to peak in the gain bench at tt against 0.13 mV now. Cin is now one plate on each side, as the
note on the series resistance of the input capacitors explains.

The floor stays below the 1 uV bound, so reltol = 1e-4 is enough. It is also the largest
value that runs. At reltol = 1e-3 gear and trapezoidal integration both stopped with "timestep too
small" at node inp on the first chopper edge after the imbalance was stepped in.

A tighter abstol (0.1 pA) and vntol (0.1 uV) were tried first. With the final network they made gear
stop at node inp in the gain bench, and reltol = 3e-5 failed at the first time point. The defaults
ran. noopiter sends the .op of the static benches straight to gmin stepping, and itl1/itl2 give it
room, because the direct Newton iteration of the whole amplifier does not converge through the
pseudo-resistors and the loop around them.

## Runs

The table comes from plain ngspice runs of the decks that `signoff sim` wrote for benches/offset.sp,
supply.sp and ripple.sp on the schematic, with the mismatch libraries swapped for the kit's nominal hv
MOS, resistor and capacitor libraries and the deck options kept.
The reltol = 1e-3 and tighter abstol trials ran on earlier versions of the same decks and were not
repeated with the single-plate Cin.
