TOUBRA recovery from a bridge supply that ramps after vdd
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* vdd and iref ramp in 10 us from zero and the clock runs from the start. The bridge supply and the
* 2 mV/V imbalance ramp tbridge later, and every period from tstart is averaged. The long clock has
* edges to 3980 us, so tstop must not pass 4005 us.
.param tchop=50u tstart=5u tbridge=200u tstop=3955u treference=605u tramp=10u trelease=0
.csparam tchop=tchop tstart=tstart tbridge=tbridge tstop=tstop treference=treference

VDD vdd 0 PWL(0 0 {tramp} {vdd})
VBR vbr 0 PWL(0 0 {tramp} {vdd}) td={tbridge}
.include benches/clock_long.inc
VIMB imb vbr PWL(0 0 {tramp} {4m*vdd}) td={tbridge}

IREF vdd_dut iref PWL(0 0 {tramp} 5u)

* RESET
* With trelease above zero, rst comes up with vdd and falls at trelease, and the late run starts in
* reset. The node rst of pins.inc is then left unused.
VRESET reset 0 PWL(0 0 {tramp} {trelease > 0 ? vdd : 0} {max(trelease, tramp+1u)} {trelease > 0 ? vdd : 0}
+ {max(trelease, tramp+1u)+10n} 0)

XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 reset toubra

.control
set wr_singlescale
set wr_vecnames
echo "period $&tchop" > recovery.schedule
echo "start $&tstart" >> recovery.schedule
echo "bridge $&tbridge" >> recovery.schedule
echo "stop $&tstop" >> recovery.schedule
echo "reference $&treference" >> recovery.schedule

* LATE BRIDGE SUPPLY
save v(outp) v(outn) v(imb) v(vbr) v(xdut.xp) v(xdut.xn)
tran 10n $&tstop 0 50n uic
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let bridge = v(vbr)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
wrdata recovery.dat vout emf bridge xp xn
destroy all

* REFERENCE
* The late run's output still creeps with xp at its end, so the settled value comes from a run
* whose bridge supply ramps with vdd, as in the start-up bench. reset drops the save list.
alterparam tbridge=0
alterparam trelease=0
alterparam tstop=$&treference
reset
save v(outp) v(outn) v(imb) v(vbr) v(xdut.xp) v(xdut.xn)
tran 10n $&tstop 0 50n uic
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let bridge = v(vbr)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
wrdata reference.dat vout emf bridge xp xn
.endc
.end
