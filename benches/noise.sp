TOUBRA input noise from the bridge source, choppers static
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
noise v(outp,outn) VIMB dec 20 1k 100k
setplot noise1
* VIMB carries twice the EMF, so the EMF-referred density is half of inoise
let inoise = inoise_spectrum/2
wrdata noise.dat inoise

* TERMS AT 20 KHZ
* With a summary interval the noise plot holds every generator's output density (V/rtHz).
noise v(outp,outn) VIMB dec 1 20k 20k 1
print all > noise_terms.txt
.endc
.end
