TOUBRA residual offset change from 3.2 V to 3.3 V
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* Each supply is one run from its own .op with the bridge balanced, so xp/xn start at their DC and
* need not settle through the pseudo-resistors. One period settles and the next is averaged. Only the
* 3.3 V run steps 0.5 mV/V in 1 us into period 2 for the gain, read over that period, which moves by far
* less than 0.1 % at 3.2 V.
.param tchop=50u tstart=5u tlow=105u tstop=155u
* The supplies are DC, so only the chop edges need short steps. A 200 ns maximum step against 50 ns
* moved the figure by at most 0.021 uV over the 30 samples of the sign-off (doc/notes/cpu-time.md).
.param tmax=200n
.csparam tchop=tchop tstart=tstart tlow=tlow tstop=tstop tmax=tmax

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
save v(outp) v(outn) v(imb) v(vbr) v(vdd)

* 3.2 V
alterparam vdd = 3.2
reset
tran 10n $&tlow 0 $&tmax
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let supply = v(vdd)
wrdata supply_low.dat vout emf supply

* 3.3 V
alterparam vdd = 3.3
reset
tran 10n $&tstop 0 $&tmax
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let supply = v(vdd)
wrdata supply_high.dat vout emf supply

echo "period $&tchop" > supply.schedule
echo "start $&tstart" >> supply.schedule
echo "low $&tlow" >> supply.schedule
echo "stop $&tstop" >> supply.schedule
.endc
.end
