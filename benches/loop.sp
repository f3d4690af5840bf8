TOUBRA differential and common-mode loop gain, choppers static
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* The top wired as toubra, with the DM loop opened between the core and the network at fp/fn
* and the CM loop opened at the CMFB control node.
.subckt toubra_opened vdd vss inp inn outp outn clk iref g1 g0 rst fpc fnc fpl fnl ctrl ctrlg
XBIAS vdd vss iref vbp vbpc vbnc vbn vcm bias
XCLOCKS vdd vss clk rst ph1 ph1b ph2 ph2b hold clocks
XCORE vdd vss inp inn ap an xp xn fpc fnc outp outn ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vcm ctrl ctrlg core
XDECODER vdd vss g1 g0 en1 en1b en2 en2b en4 en4b decoder
XNETWORK ap an xp xn fpl fnl outp outn vcm hold en1 en1b en2 en2b en4 en4b vdd vss vbn network
.ends toubra_opened

* clk held high keeps every chopper in phase 1
VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
VCLK clk_src 0 0
VIMB imb vbr 0
IREF vdd_dut iref 5u

XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst fpc fnc fpl fnl ctrl ctrlg toubra_opened

* PROBES
VZP fpl fpc 0 ac 0
VZN fnl fnc 0 ac 0
IZP 0 fpc 0 ac 0
IZN 0 fnc 0 ac 0
VZC ctrlg ctrl 0 ac 0
IZC 0 ctrl 0 ac 0

.control
set prefix = xdut
op
.endc
.include benches/opcheck.inc
.control
set wr_singlescale
set wr_vecnames

* differential, voltage then current
alter @VZP[acmag] = 0.5
alter @VZN[acmag] = 0.5
alter @VZN[acphase] = 180
ac dec 20 10 1G
let vreturn = v(fpc)-v(fnc)
let vforward = v(fpl)-v(fnl)
alter @VZP[acmag] = 0
alter @VZN[acmag] = 0
alter @IZP[acmag] = 0.5
alter @IZN[acmag] = 0.5
alter @IZN[acphase] = 180
ac dec 20 10 1G
let iforward = (i(VZN)-i(VZP))/2
let vreturn_re = real(ac1.vreturn)
let vreturn_im = imag(ac1.vreturn)
let vforward_re = real(ac1.vforward)
let vforward_im = imag(ac1.vforward)
let iforward_re = real(iforward)
let iforward_im = imag(iforward)
wrdata loop_dm.dat vreturn_re vreturn_im vforward_re vforward_im iforward_re iforward_im
echo "current 0.5" > loop_dm.schedule

* common mode at the CMFB control node
alter @IZP[acmag] = 0
alter @IZN[acmag] = 0
alter @VZC[acmag] = 1
ac dec 20 10 1G
let vreturn = v(ctrl)
let vforward = v(ctrlg)
alter @VZC[acmag] = 0
alter @IZC[acmag] = 1
ac dec 20 10 1G
let iforward = -i(VZC)
let vreturn_re = real(ac3.vreturn)
let vreturn_im = imag(ac3.vreturn)
let vforward_re = real(ac3.vforward)
let vforward_im = imag(ac3.vforward)
let iforward_re = real(iforward)
let iforward_im = imag(iforward)
wrdata loop_cm.dat vreturn_re vreturn_im vforward_re vforward_im iforward_re iforward_im
echo "current 1" > loop_cm.schedule
.endc
.end
