.subckt core vdd vss inp inn ap an xp xn fp fn outp outn ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vcm ctrl ctrlg

* INPUT CHOPPER
* Phase 1 passes inp to ap, phase 2 crosses. Sized for about 250 Ohm per gate, so the switch noise stays near 3 nV/rtHz.
XMIN1 inp ph1 ap vss sg13_hv_nmos w=14u l=0.45u ng=2 $ 400 Ohm at 1.65 V
XMIP1 inp ph1b ap vdd sg13_hv_pmos w=28u l=0.45u ng=4 $ matches the NMOS at mid-rail
XMIN2 inn ph1 an vss sg13_hv_nmos w=14u l=0.45u ng=2
XMIP2 inn ph1b an vdd sg13_hv_pmos w=28u l=0.45u ng=4
XMIN3 inp ph2 an vss sg13_hv_nmos w=14u l=0.45u ng=2
XMIP3 inp ph2b an vdd sg13_hv_pmos w=28u l=0.45u ng=4
XMIN4 inn ph2 ap vss sg13_hv_nmos w=14u l=0.45u ng=2
XMIP4 inn ph2b ap vdd sg13_hv_pmos w=28u l=0.45u ng=4

* FEEDBACK CHOPPER
* Phase 1 ties fp to outn because the pair side of xp reaches outn through the straight quads.
XMFN1 outn ph1 fp vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives 250 fF only
XMFP1 outn ph1b fp vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMFN2 outp ph1 fn vss sg13_hv_nmos w=2u l=0.45u ng=1
XMFP2 outp ph1b fn vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMFN3 outp ph2 fp vss sg13_hv_nmos w=2u l=0.45u ng=1
XMFP3 outp ph2b fp vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMFN4 outn ph2 fn vss sg13_hv_nmos w=2u l=0.45u ng=1
XMFP4 outn ph2b fn vdd sg13_hv_pmos w=4u l=0.45u ng=1

* TAIL AND INPUT PAIR
* Each side is four unit devices for the common-centroid array, and the n-well rides on the common source.
XMT tail vbp vdd vdd sg13_hv_pmos w=160u l=6u ng=16 $ 50 uA, ten P units
XM1A1 da xp tail tail sg13_hv_pmos w=50u l=1u ng=5 $ gm/Id near 15, gm1 0.37 mS per side
XM1A2 da xp tail tail sg13_hv_pmos w=50u l=1u ng=5
XM1A3 da xp tail tail sg13_hv_pmos w=50u l=1u ng=5
XM1A4 da xp tail tail sg13_hv_pmos w=50u l=1u ng=5
XM1B1 db xn tail tail sg13_hv_pmos w=50u l=1u ng=5
XM1B2 db xn tail tail sg13_hv_pmos w=50u l=1u ng=5
XM1B3 db xn tail tail sg13_hv_pmos w=50u l=1u ng=5
XM1B4 db xn tail tail sg13_hv_pmos w=50u l=1u ng=5

* PAIR CASCODES
* Gates on vss and wells on vdd put the pair drains near 1.6 V, so the drains stay still while the folding nodes switch.
XMCA folda vss da vdd sg13_hv_pmos w=20u l=1u ng=2 $ body effect lifts Vsg for headroom
XMCB foldb vss db vdd sg13_hv_pmos w=20u l=1u ng=2

* SINKS
XMSA folda vbn vss vss sg13_hv_nmos w=30u l=8u ng=3 $ 30 uA, long for low gm and 1/f
XMSB foldb vbn vss vss sg13_hv_nmos w=30u l=8u ng=3
XMQA folda ctrlg vss vss sg13_hv_nmos w=10u l=8u ng=1 $ 10 uA steered by the CMFB
XMQB foldb ctrlg vss vss sg13_hv_nmos w=10u l=8u ng=1

* OUTPUT CHOPPER, N QUAD
* Make-before-break: ph2b and ph1b are both high through the gap, so the folding nodes never float.
XMNQ1 folda ph2b sna vss sg13_hv_nmos w=4u l=0.45u ng=1 $ 600 Ohm, 10 mV drop
XMNQ2 foldb ph2b snb vss sg13_hv_nmos w=4u l=0.45u ng=1
XMNQ3 folda ph1b snb vss sg13_hv_nmos w=4u l=0.45u ng=1
XMNQ4 foldb ph1b sna vss sg13_hv_nmos w=4u l=0.45u ng=1

* N CASCODES
XMNCA outn vbnc sna vss sg13_hv_nmos w=40u l=10u ng=4 $ 400 um2 keeps the unchopped mismatch small
XMNCB outp vbnc snb vss sg13_hv_nmos w=40u l=10u ng=4

* P SOURCES
XMPSA psa vbp vdd vdd sg13_hv_pmos w=48u l=6u ng=6 $ 15 uA, three P units
XMPSB psb vbp vdd vdd sg13_hv_pmos w=48u l=6u ng=6

* OUTPUT CHOPPER, P QUAD
XMPQ1 psa ph2 spa vdd sg13_hv_pmos w=8u l=0.45u ng=1 $ on through phase 1 and the gap
XMPQ2 psb ph2 spb vdd sg13_hv_pmos w=8u l=0.45u ng=1
XMPQ3 psa ph1 spb vdd sg13_hv_pmos w=8u l=0.45u ng=1
XMPQ4 psb ph1 spa vdd sg13_hv_pmos w=8u l=0.45u ng=1

* P CASCODES
XMPCA outn vbpc spa vdd sg13_hv_pmos w=20u l=2u ng=2
XMPCB outp vbpc spb vdd sg13_hv_pmos w=20u l=2u ng=2

* SWITCHED-CAPACITOR CMFB
* ctrl and ctrlg are joined at the top. They are separate pins so that the loop bench can break the CM loop there.
XCCP outp ctrl cap_cmim w=11.5u l=11.5u $ Cc 200 fF
XCCN outn ctrl cap_cmim w=11.5u l=11.5u
XCSP csp csb_p cap_cmim w=8.2u l=8.2u $ Cs 100 fF, half of Cc
XCSN csn csb_n cap_cmim w=8.2u l=8.2u
XMS1 csp ph1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS2 csb_p ph1 vbn vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS3 csn ph1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS4 csb_n ph1 vbn vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS5 csp ph2 outp vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS6 csb_p ph2 ctrl vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS7 csn ph2 outn vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS8 csb_n ph2 ctrl vss sg13_hv_nmos w=1u l=0.45u ng=1

* CONTINUOUS-TIME KEEPER
* Holds the common mode at .op and with the clock stopped, when the capacitors are open. Two pairs sense outp and
* outn against vcm, so the differential swing cancels and no resistor loads the outputs. A pseudo-resistor into ctrl
* has no defined value at -40 C, so a kit resistor is used instead. Its pole at ctrl stays well below the CM crossover.
XMKT1 kt1 vbp vdd vdd sg13_hv_pmos w=8u l=6u ng=1 $ 2.5 uA, half a P unit
XMKT2 kt2 vbp vdd vdd sg13_hv_pmos w=8u l=6u ng=1
XMK1 kd kd vss vss sg13_hv_nmos w=2.5u l=8u ng=1 $ half a sink unit at 2.5 uA, so kout sits near vbn
XMK2 kout kout vss vss sg13_hv_nmos w=2.5u l=8u ng=1
XMKP1 kd outp kt1 kt1 sg13_hv_pmos w=10u l=1u ng=1
XMKR1 kout vcm kt1 kt1 sg13_hv_pmos w=10u l=1u ng=1
XMKP2 kd outn kt2 kt2 sg13_hv_pmos w=10u l=1u ng=1
XMKR2 kout vcm kt2 kt2 sg13_hv_pmos w=10u l=1u ng=1
XRK kout ctrl vss rhigh w=0.5u l=3400u $ 10 MOhm, keeper pole near 16 kHz

.ends core
