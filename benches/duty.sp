TOUBRA residual input offset against the chop clock's duty cycle
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* The offset bench's schedule. clk_src high is phase 2, so duty is the phase-2 fraction of each
* period. The first row of the table is the transient's .op, with the clock low and every chopper
* static in phase 1.
.param tchop=50u tstart=5u tstop=355u duty=0.5
.csparam tchop=tchop tstart=tstart tstop=tstop duty=duty

VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
.include benches/clock_duty.inc
VIMB imb vbr PWL(0 0 {tstart+5*tchop+5u} 0 {tstart+5*tchop+6u} {1m*vdd})
IREF vdd_dut iref 5u

* The .op of a mismatch sample can miss from zero, so the floating inputs and the outputs start at
* mid-rail.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(imb) v(vbr) v(xdut.xp) v(xdut.xn) v(xdut.ph1) v(xdut.ph2)
tran 10n $&tstop 0 50n
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let vx = v(xdut.xp)-v(xdut.xn)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
wrdata duty.dat vout emf vx ph1 ph2
echo "period $&tchop" > duty.schedule
echo "start $&tstart" >> duty.schedule
echo "stop $&tstop" >> duty.schedule
echo "duty $&duty" >> duty.schedule
.endc
.end
