TOUBRA supply power while chopping
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* Periods 2-3 are averaged. VSENSE carries the current of the toubra vdd pin and of iref alone.
.param tchop=50u tstart=5u tstop=205u
.csparam tchop=tchop tstart=tstart tstop=tstop

VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
.include benches/clock.inc
VIMB imb vbr 0
IREF vdd_dut iref 5u

* The .op of a mismatch sample can miss from zero, so the floating inputs and the outputs start at
* mid-rail.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(VSENSE)
tran 10n $&tstop 0 50n
let supply = v(vdd)
let current = i(VSENSE)
wrdata power.dat supply current
echo "period $&tchop" > power.schedule
echo "start $&tstart" >> power.schedule
echo "stop $&tstop" >> power.schedule
.endc
.end
