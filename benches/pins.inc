* MODE PINS
* Static levels from the chip's logic on the bench supply. gain picks g1 g0 (8, 16, 32 or 64), and rst is low.
.param gain=32
EG1 g1 0 vdd 0 {gain > 24 ? 1 : 0}
EG0 g0 0 vdd 0 {(gain > 12 && gain < 24) || gain > 48 ? 1 : 0}
VRST rst 0 0
