TOUBRA start-up from a supply ramp
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* Both supplies ramp in 10 us from zero with a 2 mV/V imbalance already applied, and the clock
* runs from the start. Every period from tstart is averaged.
.param tchop=50u tstart=5u tstop=605u tramp=10u
.csparam tchop=tchop tstart=tstart tstop=tstop

VDD vdd 0 PWL(0 0 {tramp} {vdd})
VBR vbr 0 PWL(0 0 {tramp} {vdd})
.include benches/clock.inc
VIMB imb vbr PWL(0 0 {tramp} {4m*vdd})

IREF vdd_dut iref PWL(0 0 {tramp} 5u)

XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vcm)
tran 10n $&tstop 0 50n uic
let vout = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
let vcm = v(xdut.vcm)
wrdata startup.dat vout common vcm
echo "period $&tchop" > startup.schedule
echo "start $&tstart" >> startup.schedule
echo "stop $&tstop" >> startup.schedule
.endc
.end
