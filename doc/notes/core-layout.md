# Core layout

The core is drawn by `layout/core.tcl`, a Magic script that places the kit's generators for
sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh and wires them with painted metal and vias. `make
layout` runs it and then `layout/fixup.py`, which adds the nSD and EXTBlock layers that Magic leaves
off rhigh. The result is build/layout/core.gds, and `signoff/core.toml` judges it with DRC, LVS and
extraction.

## Floorplan

Every row is mirrored about one vertical axis, with the A side (xp, da, folda, outn) on the left and
the B side on the right. From the bottom up:

| Row | Contents |
|---|---|
| keeper resistor | XRK as 34 straight rhigh segments of 100 um in series |
| CMFB capacitors | XCSP, XCCN, XCCP, XCSN |
| CMFB switches | XMS1 to XMS8 |
| input chopper | XMIN/XMIP in mirrored pairs, inside a vss ring |
| feedback chopper | XMFN/XMFP in mirrored pairs, inside a vss ring |
| keeper | XMK1, XMK2, then XMKT, XMKR and XMKP |
| sinks | single 10 um fingers in the order QA SA SB SA, SB SA SB QB |
| N quad, N cascodes, P cascodes, P quad | mirrored pairs |
| P sources | two-finger pieces in the order A B A, B A B |
| pair cascodes | XMCA, XMCB |
| input pair | two rows of six units, dummy ABBA dummy over dummy BAAB dummy |

The pair units and their dummies share one n-well on tail inside one n-tap ring. The dummies have
every terminal on tail, so LVS drops them. XMT is drawn as four pieces of four fingers at the ends of
the two pair rows, each in its own vdd well. Every transistor also has the generator's own guard
ring.

## Wiring

Each terminal is a Metal3 stub to a Metal4 track in the channel above its row (below it for the
lower pair row). Nets that leave their row run on Metal5 trunks: the shared nets and the A side on
the left edge, the B side on the right edge, and the clocks in the outermost columns on the left,
with vss trunks between the groups. Every signal track has a vss track on each side, so mirrored
nets see the same neighbours, and the clocks and vdd come after the last vss track. All crossings are
therefore between layers and at right angles.

xp and xn rise from the pair's gate tracks to the top edge at -16.5 and +16.5 um, and fp and fn run
beside them at -18.9 and +18.9 um, down to the feedback chopper. vss shields lie on both sides of each
(at 15.3, 17.7 and 20.1 um from the axis). The clock lines end at the P quad, two rows below the pair,
so no clock runs beside or across xp/xn.

## Results

Extracted with `signoff extract signoff/core.toml core`, and simulated with the rest of the amplifier
as schematics:

| Figure | Value |
|---|---|
| DRC errors (kit deck) | 0 |
| LVS | 66 devices and 23 ports match |
| Devices in build/extracted/core.spice | 206 (one per gate finger, 34 rhigh segments) |
| C(xp,fp), C(xn,fn) | 11 aF, 24 aF |
| Any clock to xp or xn | none extracted |
| C(xp,xn) | 2.2 fF |
| Area | 63013 um2 |
| gain_db at tt and ss_hot | 30.073 dB, 30.065 dB |
| offset_uv at tt without mismatch | 0.03 uV |

On Magic's netlist as extracted, with Cin still 32 unit cells, sample 3 of the ten offset samples at tt
found no operating point. With the single-plate Cin and the merged netlist every sample has run since
(note on the operating point of the extracted core).

The build takes about 2 s, DRC 11 s, LVS 2 s and extraction 3 s. One gain run at tt took 76 s on
Magic's extraction, against 47 s on the schematic, because Magic writes a device for every gate finger.
`make pex` therefore merges the parallel fingers (toubra.merge, 168 fingers into 55 devices with the
20 dummies dropped), keeps every capacitor, and the amplifier's configuration simulates that netlist.
signoff matches it against the schematic like Magic's own. signoff/core.toml simulates Magic's netlist
unmerged for its gain row and reads its couplings.

## Schematic

The wire loads were removed from spice/core.spice, since the extraction carries its own. XMT is now
ng=16, XMSA and XMSB ng=3, and XMQA and XMQB ng=1, as drawn, with every total W and L unchanged. XRK
stays one device, because LVS merges the drawn segments in series. The wider sink fingers moved the
output common mode at .op from 1 mV above vcm to 11 to 13 mV below it, on the schematic and the
extraction alike, which the .op check's 50 mV still covers.
