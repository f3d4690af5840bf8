# Second planted circuit fault

The second circuit fault had to change a figure that the model takes from the blocks, so an OTA gain
fault was wanted, in a block that stays a schematic in the extracted run. A sizing slip of the N
cascode bias diode (xnd in spice/bias.spice) was tried first, with the ota bench on patched copies at
ss_hot on the extracted core (runs not kept):

| Slip | ota.gain_db | What the ota bench does |
|---|---|---|
| none | 103.0 dB | passes |
| xnd w 0.95u to 0.45u | 103.1 dB | passes |
| xnd w 0.95u to 1.9u | 84.4 dB | fails its .op check, sinks 43 mV below vdsat |
| xnd w 0.95u to 9.5u | -39 dB | fails its .op check, output common mode 1.3 V high |
| xpn w 12u to 120u | 60.8 dB | fails its .op check, N cascodes in triode |

While every OTA device stays saturated the gain hardly moves, and once it falls the bench's .op check
stops the run first, so the row reads "not measured" and the fault would be a crash, not a catch. We
kept the check and moved the fault.

The fault is a wiring slip in spice/clocks.spice (tests/faults/ph1b_from_drive1.patch): the ph1b
output inverters take drive1 instead of drive1b, so ph1b follows ph1. With the clock held in phase 1
all four switches of the output chopper's N quad conduct and short the folding nodes, every device
stays saturated, and ota_gain reads -55.6 dB at ss_hot (make signoff on 2026-12-22). The model's A0
comes from the same static deck, so it moves with it.
