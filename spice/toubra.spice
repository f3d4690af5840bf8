.include bias.spice
.include clocks.spice
.include core.spice
.include network.spice

.subckt toubra vdd vss inp inn outp outn clk iref

XBIAS vdd vss iref vbp vbpc vbnc vbn vcm bias
XCLOCKS vdd vss clk ph1 ph1b ph2 ph2b clocks
XCORE vdd vss inp inn ap an xp xn fp fn outp outn ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vcm ctrl ctrl core
XNETWORK ap an xp xn fp fn vdd vss vbn network

.ends toubra
