TOUBRA input-referred shift from synchronous supply ripple
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* The .op is taken with the bridge balanced. Period 1 is the baseline. Ripple at 0 deg runs in
* period 2 and at 90 deg in period 3, each phase taken from the falling clk edge. The folded shift
* settles within microseconds, so each period is averaged whole. A 0.5 mV/V step 1 us into period 4
* gives the gain over that period. The ripple switches 1 us before each period boundary, because a
* supply step on a clk edge stopped ff_cold sample 3 with "timestep too small" at node inp.
.param tchop=50u tstart=5u tstop=255u fripple=420k ripple=20m
* The maximum step gives 24 points per ripple period, 99 ns at 420 kHz. Against 20 ns it moved the
* figure by at most 0.012 uV over the 30 samples of the sign-off, and one run at tt took 34 s of CPU
* instead of 66 s (doc/notes/cpu-time.md).
.param tmax={1/(24*fripple)}
.param ton={tstart+2*tchop-1u} tquad={tstart+3*tchop-1u} toff={tstart+4*tchop-1u}
.csparam tchop=tchop tstart=tstart tstop=tstop tmax=tmax

BVDD vdd 0 V = {vdd} + {ripple}*(u(time-{ton})*u({tquad}-time)*sin(2*pi*{fripple}*(time-{tstart}))
+ + u(time-{tquad})*u({toff}-time)*cos(2*pi*{fripple}*(time-{tstart})))
BVBR vbr 0 V = {vdd} + {ripple}*(u(time-{ton})*u({tquad}-time)*sin(2*pi*{fripple}*(time-{tstart}))
+ + u(time-{tquad})*u({toff}-time)*cos(2*pi*{fripple}*(time-{tstart})))
.include benches/clock.inc
VIMB imb vbr PWL(0 0 {tstart+4*tchop+1u} 0 {tstart+4*tchop+2u} {1m*vdd})
IREF vdd_dut iref 5u

* The .op of a mismatch sample can miss from zero, so the floating inputs and the outputs start at
* mid-rail.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(imb) v(vbr)
tran 10n $&tstop 0 $&tmax
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
wrdata ripple.dat vout emf
echo "period $&tchop" > ripple.schedule
echo "start $&tstart" >> ripple.schedule
echo "stop $&tstop" >> ripple.schedule
.endc
.end
