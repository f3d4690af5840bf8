Mode pins of the benches at a gain setting
* benches/pins.inc with its outputs loaded, for the gain setting that toubra.model passes to a deck.
.include benches/pins.inc

VDD vdd 0 {vdd}
RG1 g1 0 1Meg
RG0 g0 0 1Meg

.control
op
let g1_level = v(g1)
let g0_level = v(g0)
echo "g1 $&g1_level" > pins.txt
echo "g0 $&g0_level" >> pins.txt
.endc
.end
