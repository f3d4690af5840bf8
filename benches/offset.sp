TOUBRA residual input offset
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* The .op is taken with the bridge balanced. One period settles, the next is averaged balanced, and a
* 0.5 mV/V step 1 us into period 2 gives the gain over that period. The emf is averaged over the same
* window, so only the output's settling after the step, a fraction of a microsecond, reaches the gain.
.param tchop=50u tstart=5u tstop=155u
.csparam tchop=tchop tstart=tstart tstop=tstop

VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
.include benches/clock.inc
VIMB imb vbr PWL(0 0 {tstart+2*tchop+1u} 0 {tstart+2*tchop+2u} {1m*vdd})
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
let clock = v(clk)
wrdata offset.dat vout emf clock
echo "period $&tchop" > offset.schedule
echo "start $&tstart" >> offset.schedule
echo "stop $&tstop" >> offset.schedule
.endc
.end
