.include bias.spice
.include clocks.spice
.include core.spice
.include decoder.spice
.include network.spice

.subckt toubra vdd vss inp inn outp outn clk iref g1 g0 rst

XBIAS vdd vss iref vbp vbpc vbnc vbn vcm bias
XCLOCKS vdd vss clk rst ph1 ph1b ph2 ph2b hold clocks
XCORE vdd vss inp inn ap an xp xn fp fn outp outn ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vcm ctrl ctrl core
XDECODER vdd vss g1 g0 en1 en1b en2 en2b en4 en4b decoder
XNETWORK ap an xp xn fp fn outp outn vcm hold en1 en1b en2 en2b en4 en4b vdd vss vbn network

.ends toubra
