TOUBRA ADC track time at the sampling instant
.include spice/toubra.spice
.include benches/harness_unloaded.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* The .op is taken with the bridge balanced, and +2 mV/V is stepped in after the first clk edge.
* Each ADC capacitor is reset to vdd/2 and tracks the output from 12.5 us after every clk edge
* (benches/sampling.inc). The last four track windows are measured against a reference run.
.param tchop=50u tstart=5u tstop=205u tmeasure=105u sampled=1
.csparam tchop=tchop tstart=tstart tstop=tstop tmeasure=tmeasure gain=gain

VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
.include benches/clock.inc
VIMB imb vbr PWL(0 0 {tstart+5u} 0 {tstart+6u} {4m*vdd})
IREF vdd_dut iref 5u

* The .op of a mismatch sample can miss from zero, so the floating inputs and the outputs start at
* mid-rail.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

* ADC GATE DRIVE
* The reference run (sampled = 0) keeps each capacitor on an ideal copy of its own output between the
* track windows, so the output is loaded as in the sampled run but takes no kick. The copies are
* linear sources because B-sources here made the .op fail.
.include benches/sampling.inc
Etrackb track_b 0 vdd track 1
Eresetb reset_b 0 vdd reset 1
Ecopyb copy_b 0 vdd copy 1
VMID mid 0 {vdd/2}
Ecopyp copyp 0 outp 0 1
Ecopyn copyn 0 outn 0 1

* ADC SWITCHES AND CAPACITORS
XTRACKPN outp track adcp 0 sg13_hv_nmos w=8u l=0.45u ng=4 $ with the pmos about 340 Ohm at mid-rail
XTRACKPP outp track_b adcp vdd sg13_hv_pmos w=16u l=0.45u ng=8 $ twice the nmos for a flat resistance
XTRACKNN outn track adcn 0 sg13_hv_nmos w=8u l=0.45u ng=4 $ as the p side
XTRACKNP outn track_b adcn vdd sg13_hv_pmos w=16u l=0.45u ng=8 $ as the p side
XRESETPN mid reset adcp 0 sg13_hv_nmos w=2u l=0.45u ng=1 $ about 1.3 kOhm, 10 us is thousands of RC
XRESETPP mid reset_b adcp vdd sg13_hv_pmos w=4u l=0.45u ng=2 $ twice the nmos
XRESETNN mid reset adcn 0 sg13_hv_nmos w=2u l=0.45u ng=1 $ as the p side
XRESETNP mid reset_b adcn vdd sg13_hv_pmos w=4u l=0.45u ng=2 $ as the p side
XCOPYPN copyp copy adcp 0 sg13_hv_nmos w=2u l=0.45u ng=1 $ as the reset switch
XCOPYPP copyp copy_b adcp vdd sg13_hv_pmos w=4u l=0.45u ng=2 $ as the reset switch
XCOPYNN copyn copy adcn 0 sg13_hv_nmos w=2u l=0.45u ng=1 $ as the reset switch
XCOPYNP copyn copy_b adcn vdd sg13_hv_pmos w=4u l=0.45u ng=2 $ as the reset switch
XCADCP adcp 0 cap_cmim w=36.4u l=36.4u $ 2 pF, as in the harness
XCADCN adcn 0 cap_cmim w=36.4u l=36.4u $ 2 pF, as in the harness

.control
set wr_singlescale
set wr_vecnames
echo "period $&tchop" > track.schedule
echo "start $&tstart" >> track.schedule
echo "measure $&tmeasure" >> track.schedule
echo "stop $&tstop" >> track.schedule
echo "gain $&gain" >> track.schedule

* SAMPLED
save v(outp) v(outn) v(adcp) v(adcn) v(imb) v(vbr) v(clk) v(track)
tran 10n $&tstop 0 50n
let vout = v(outp)-v(outn)
let sample = v(adcp)-v(adcn)
let emf = (v(imb)-v(vbr))/2
let clock = v(clk)
let gate = v(track)
wrdata track.dat vout sample emf clock gate
destroy all

* REFERENCE
* reset drops the save list.
alterparam sampled=0
reset
save v(outp) v(outn) v(adcp) v(adcn) v(imb) v(vbr) v(clk) v(track)
tran 10n $&tstop 0 50n
let vout = v(outp)-v(outn)
let sample = v(adcp)-v(adcn)
let emf = (v(imb)-v(vbr))/2
let clock = v(clk)
let gate = v(track)
wrdata track_reference.dat vout sample emf clock gate
.endc
.end
