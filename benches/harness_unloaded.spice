* BRIDGE
* Four 1 kOhm arms on their own supply. VIMB sits at the top of the inp half and carries twice the
* imbalance EMF, so the EMF is (v(imb) - v(vbr))/2. A source between two capacitive nodes would close
* a capacitor loop that gear cannot integrate.
Rarm1 imb inp 1k
Rarm2 inp 0 1k
Rarm3 vbr inn 1k
Rarm4 inn 0 1k

* PADS
* Pad and ESD capacitance of each input. It also absorbs the input chopper's charge kicks, which gear
* cannot settle on a purely resistive node.
Cpadp inp 0 2p
Cpadn inn 0 2p

* CLOCK INVERTER
* The clock line from the logic carries its wire load, 40 fF, about 300 um of route. Without a load the
* inverter drove only the clocks block's first gates, and gear stopped with "timestep too small" at
* node inp on a bench clock edge; with 20 fF it stopped there again at ff_cold once the clock hold's
* gates sat on clk (doc/notes/clock-edge-load.md).
XCLKP clk clk_src vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XCLKN clk clk_src 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
Cwire_clk clk 0 40f

* SUPPLY SENSE AND REFERENCE
VSENSE vdd vdd_dut 0
RREF vdd_dut iref 100Meg

