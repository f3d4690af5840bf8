TOUBRA chopper phases for the behavioural model
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500
.param tchop=50u tstart=5u tstop=110u
.csparam tchop=tchop tstart=tstart tstop=tstop

VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
.include benches/clock.inc
VIMB imb vbr 0
IREF vdd_dut iref 5u

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames
save v(xdut.ph1) v(xdut.ph2) v(vdd_dut)
tran 0.1n $&tstop 0 10n
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let supply = v(vdd_dut)
wrdata clock.dat ph1 ph2 supply
echo "period $&tchop" > clock.schedule
echo "start $&tstart" >> clock.schedule
echo "stop $&tstop" >> clock.schedule
.endc
.end
