TOUBRA chopped gain from bridge imbalance steps
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* The .op is taken with the bridge balanced. Periods start at a falling clk edge. Each level is held
* two periods and the second is averaged.
* VIMB carries twice the EMF: -2, -0.5, +0.5 and +2 mV/V.
.param tchop=50u tstart=5u tstop=505u
.csparam tchop=tchop tstart=tstart tstop=tstop

VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
.include benches/clock.inc
VIMB imb vbr PWL(0 0
+ {tstart+2*tchop+5u} 0 {tstart+2*tchop+6u} {-4m*vdd}
+ {tstart+4*tchop+5u} {-4m*vdd} {tstart+4*tchop+6u} {-1m*vdd}
+ {tstart+6*tchop+5u} {-1m*vdd} {tstart+6*tchop+6u} {1m*vdd}
+ {tstart+8*tchop+5u} {1m*vdd} {tstart+8*tchop+6u} {4m*vdd})
IREF vdd_dut iref 5u

* The .op of a mismatch sample can miss from zero, so the floating inputs and the outputs start at
* mid-rail.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(imb) v(vbr) v(clk)
tran 10n $&tstop 0 50n
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let common = (v(outp)+v(outn))/2
let clock = v(clk)
wrdata gain.dat vout emf common clock
echo "period $&tchop" > gain.schedule
echo "start $&tstart" >> gain.schedule
echo "stop $&tstop" >> gain.schedule
.endc
.end
