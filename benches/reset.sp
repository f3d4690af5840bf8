TOUBRA input reset with the bridge switched off and on
.include spice/toubra.spice
.include benches/harness.spice
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* SCHEDULE
* The .op is taken with the bridge on and balanced and rst low, and the imbalance (mV/V) steps on at
* 1 us, so the amplifier runs at full scale when rst rises at trise. The bridge supply and its
* imbalance ramp to 0 V from toff and back from ton, and rst falls at tfall. g1 g0 change from
* gain_before to gain 2 us before trise, so the reset clears what the bank switches leave on xp.
* rst falls 0.1 us after a rising clk edge, the latest release of the clock: it restarts with phase 2
* at the falling edge at 55 us. The bridge runs from vbridge, which is vdd unless a row sets another
* supply, and its imbalance is in mV/V of that supply.
.param tchop=50u tstart=5u tstop=260u
.param trise=15u toff=16u ton=18u tfall=30.1u tedge=1u
.param imbalance=2 gain=32 gain_before=32 vbridge={vdd}
.csparam tchop=tchop tstart=tstart tstop=tstop trise=trise toff=toff ton=ton tfall=tfall
.csparam imbalance=imbalance gain=gain supply=vdd bridge_supply=vbridge

VDD vdd 0 {vdd}
VBR vbr 0 PWL(0 {vbridge} {toff} {vbridge} {toff+tedge} 0 {ton} 0 {ton+tedge} {vbridge})
VIMB imb vbr PWL(0 0 1u 0 2u {2m*imbalance*vbridge} {toff} {2m*imbalance*vbridge} {toff+tedge} 0 {ton} 0
+ {ton+tedge} {2m*imbalance*vbridge})
.include benches/clock.inc
IREF vdd_dut iref 5u

* MODE PINS
* Driven here rather than from pins.inc, because rst and the gain change are part of the schedule.
VRESET reset 0 PWL(0 0 {trise} 0 {trise+10n} {vdd} {tfall} {vdd} {tfall+10n} 0)
VGAIN1 gain1 0 PWL(0 {gain_before > 24 ? vdd : 0} {trise-2u} {gain_before > 24 ? vdd : 0}
+ {trise-2u+10n} {gain > 24 ? vdd : 0})
VGAIN0 gain0 0 PWL(0 {(gain_before > 12 && gain_before < 24) || gain_before > 48 ? vdd : 0}
+ {trise-2u} {(gain_before > 12 && gain_before < 24) || gain_before > 48 ? vdd : 0}
+ {trise-2u+10n} {(gain > 12 && gain < 24) || gain > 48 ? vdd : 0})

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.fp)={vdd/2} v(xdut.fn)={vdd/2}
XDUT vdd_dut 0 inp inn outp outn clk iref gain1 gain0 reset toubra

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(imb) v(vbr) v(xdut.vcm) v(xdut.ph1) v(xdut.ph2) v(reset)
tran 10n $&tstop 0 50n
let vout = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
let vcm = v(xdut.vcm)
let emf = (v(imb)-v(vbr))/2
let bridge = v(vbr)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let rst = v(reset)
wrdata reset.dat vout common vcm emf bridge ph1 ph2 rst
echo "period $&tchop" > reset.schedule
echo "start $&tstart" >> reset.schedule
echo "stop $&tstop" >> reset.schedule
echo "rise $&trise" >> reset.schedule
echo "off $&toff" >> reset.schedule
echo "on $&ton" >> reset.schedule
echo "fall $&tfall" >> reset.schedule
echo "imbalance $&imbalance" >> reset.schedule
echo "gain $&gain" >> reset.schedule
echo "supply $&supply" >> reset.schedule
echo "bridge_supply $&bridge_supply" >> reset.schedule
.endc
.end
