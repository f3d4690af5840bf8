TOUBRA closed-loop bandwidth, choppers static
.include spice/toubra.spice
.include benches/harness.spice
.include benches/pins.inc
.options method=gear reltol=1e-4 noopiter itl1=500 itl2=500

* clk held high keeps every chopper in phase 1
VDD vdd 0 {vdd}
VBR vbr 0 {vdd}
VCLK clk_src 0 0
VIMB imb vbr 0 ac 2
IREF vdd_dut iref 5u

XDUT vdd_dut 0 inp inn outp outn clk iref g1 g0 rst toubra

.control
set prefix = xdut
op
.endc
.include benches/opcheck.inc
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100Meg
let vout = v(outp)-v(outn)
let emf = (v(imb)-v(vbr))/2
let vout_re = real(vout)
let vout_im = imag(vout)
let emf_re = real(emf)
let emf_im = imag(emf)
wrdata bandwidth.dat vout_re vout_im emf_re emf_im
.endc
.end
