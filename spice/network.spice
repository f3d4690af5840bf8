.subckt network ap an xp xn fp fn vdd vss vbn

* INPUT CAPACITORS
* Each Cin is one 8 pF plate rather than 32 unit cells, because every cap_cmim carries a 55 mOhm series resistor
* and 33 of them on xp left its .op unresolved next to the 10 GOhm pseudo-resistor. The kit draws the mismatch from
* the area, so the ratio spread is that of 32 units, and the side is set so the ratio stays exactly 32.
* The top plate goes to xp/xn to keep the bottom-plate parasitic on the driven side.
xcin_p xp ap cap_cmim w=73u l=73u $ 8005 fF with the 40 aF/um edge term
xcin_n xn an cap_cmim w=73u l=73u $ 8005 fF with the 40 aF/um edge term

* FEEDBACK CAPACITORS
xcfb_p xp fp cap_cmim w=12.86u l=12.86u $ 250.1 fF with the kit's 40 aF/um edge term
xcfb_n xn fn cap_cmim w=12.86u l=12.86u $ 250.1 fF with the kit's 40 aF/um edge term

* BIAS CURRENTS
xreference_1 bias_p vbn reference_1 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ four in series take 1/90 of the 5 uA sink unit
xreference_2 reference_1 vbn reference_2 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ 56 nA at tt 27 C
xreference_3 reference_2 vbn reference_3 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xreference_1
xreference_4 reference_3 vbn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xreference_1
xsource_reference bias_p bias_p vdd vdd sg13_hv_pmos w=6u l=10u ng=6 $ six 1 um fingers, 9.3 nA per finger
xsource_sink bias_n bias_p vdd vdd sg13_hv_pmos w=1u l=10u ng=1 $ one finger feeds the sink mirror
xsink_reference bias_n bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ 9.3 nA in moderate inversion
xcbias_p bias_p vdd cap_cmim w=10u l=10u $ 150 fF holds the source Vsg against supply ripple

* LEVEL SHIFTERS
* Every terminal and both pair midpoints get a gate line one replica Vsg below their own voltage. The follower
* lifts the node by one Vsg and the equal diode brings level_* back down to it, so the node sees only a gate.
* Keep every gate and well that follows a terminal off vdd, because supply ripple there would reach xp and xn.
xsource_xp follow_xp bias_p vdd vdd sg13_hv_pmos w=2u l=10u ng=2 $ two fingers, 19 nA for follower and replica
xfollow_xp vss xp follow_xp follow_xp sg13_hv_pmos w=1u l=4u ng=1 $ small gate on xp, long against DIBL
xlevel_xp level_xp level_xp follow_xp follow_xp sg13_hv_pmos w=1u l=4u ng=1 $ equal to the follower at equal current
xreplica_xp gate_xp gate_xp level_xp level_xp sg13_hv_pmos w=50u l=0.5u ng=5 $ 9.3 nA deep in weak inversion, sets the pair near 10 GOhm
xsink_xp gate_xp bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ mirrors xsink_reference

xsource_middle_p follow_middle_p bias_p vdd vdd sg13_hv_pmos w=2u l=10u ng=2 $ as xsource_xp
xfollow_middle_p vss middle_p follow_middle_p follow_middle_p sg13_hv_pmos w=1u l=4u ng=1 $ as xfollow_xp
xlevel_middle_p level_middle_p level_middle_p follow_middle_p follow_middle_p sg13_hv_pmos w=1u l=4u ng=1 $ as xlevel_xp
xreplica_middle_p gate_middle_p gate_middle_p level_middle_p level_middle_p sg13_hv_pmos w=50u l=0.5u ng=5 $ as xreplica_xp
xsink_middle_p gate_middle_p bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xsink_xp

xsource_fp follow_fp bias_p vdd vdd sg13_hv_pmos w=2u l=10u ng=2 $ as xsource_xp
xfollow_fp vss fp follow_fp follow_fp sg13_hv_pmos w=1u l=4u ng=1 $ as xfollow_xp
xlevel_fp level_fp level_fp follow_fp follow_fp sg13_hv_pmos w=1u l=4u ng=1 $ as xlevel_xp
xreplica_fp gate_fp gate_fp level_fp level_fp sg13_hv_pmos w=50u l=0.5u ng=5 $ as xreplica_xp
xsink_fp gate_fp bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xsink_xp

xsource_xn follow_xn bias_p vdd vdd sg13_hv_pmos w=2u l=10u ng=2 $ as xsource_xp
xfollow_xn vss xn follow_xn follow_xn sg13_hv_pmos w=1u l=4u ng=1 $ as xfollow_xp
xlevel_xn level_xn level_xn follow_xn follow_xn sg13_hv_pmos w=1u l=4u ng=1 $ as xlevel_xp
xreplica_xn gate_xn gate_xn level_xn level_xn sg13_hv_pmos w=50u l=0.5u ng=5 $ as xreplica_xp
xsink_xn gate_xn bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xsink_xp

xsource_middle_n follow_middle_n bias_p vdd vdd sg13_hv_pmos w=2u l=10u ng=2 $ as xsource_xp
xfollow_middle_n vss middle_n follow_middle_n follow_middle_n sg13_hv_pmos w=1u l=4u ng=1 $ as xfollow_xp
xlevel_middle_n level_middle_n level_middle_n follow_middle_n follow_middle_n sg13_hv_pmos w=1u l=4u ng=1 $ as xlevel_xp
xreplica_middle_n gate_middle_n gate_middle_n level_middle_n level_middle_n sg13_hv_pmos w=50u l=0.5u ng=5 $ as xreplica_xp
xsink_middle_n gate_middle_n bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xsink_xp

xsource_fn follow_fn bias_p vdd vdd sg13_hv_pmos w=2u l=10u ng=2 $ as xsource_xp
xfollow_fn vss fn follow_fn follow_fn sg13_hv_pmos w=1u l=4u ng=1 $ as xfollow_xp
xlevel_fn level_fn level_fn follow_fn follow_fn sg13_hv_pmos w=1u l=4u ng=1 $ as xlevel_xp
xreplica_fn gate_fn gate_fn level_fn level_fn sg13_hv_pmos w=50u l=0.5u ng=5 $ as xreplica_xp
xsink_fn gate_fn bias_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ as xsink_xp

* PSEUDO-RESISTORS
* Each side is two equal sections in series, xp to middle_p and middle_p to fp. A section holds one device gated
* from each of its ends, with the well on the opposite end, so its current is odd in the voltage across it and
* grows only as sinh(V/2nUt) over the 0.15 V chop swing. The pair is near 10 GOhm at tt. Do not raise it, because
* it is the only DC path of xp and the .op must still resolve xp next to the Cin and Cfb series resistors.
xpseudo_xp_outer xp gate_xp middle_p level_middle_p sg13_hv_pmos w=0.3u l=10u ng=1 $ W/L 1/3300 of the replica
xpseudo_xp_inner middle_p gate_middle_p xp level_xp sg13_hv_pmos w=0.3u l=10u ng=1 $ same device, mirrored
xpseudo_fp_inner middle_p gate_middle_p fp level_fp sg13_hv_pmos w=0.3u l=10u ng=1 $ same device, mirrored
xpseudo_fp_outer fp gate_fp middle_p level_middle_p sg13_hv_pmos w=0.3u l=10u ng=1 $ same device, mirrored
xpseudo_xn_outer xn gate_xn middle_n level_middle_n sg13_hv_pmos w=0.3u l=10u ng=1 $ as xpseudo_xp_outer
xpseudo_xn_inner middle_n gate_middle_n xn level_xn sg13_hv_pmos w=0.3u l=10u ng=1 $ as xpseudo_xp_inner
xpseudo_fn_inner middle_n gate_middle_n fn level_fn sg13_hv_pmos w=0.3u l=10u ng=1 $ as xpseudo_fp_inner
xpseudo_fn_outer fn gate_fn middle_n level_middle_n sg13_hv_pmos w=0.3u l=10u ng=1 $ as xpseudo_fp_outer

* ESTIMATED PARASITICS
Cwire_xp xp vss 20f $ shielded routing to the OTA gate
Cwire_xn xn vss 20f $ shielded routing to the OTA gate
Cwire_ap ap vss 30f $ routing from the input chopper
Cwire_an an vss 30f $ routing from the input chopper
Cwire_fp fp vss 10f $ routing from the feedback chopper
Cwire_fn fn vss 10f $ routing from the feedback chopper

* Metal5 bottom plate to substrate is 7.136 aF/um2 plus 27.5 aF/um fringe (magic ihp-sg13g2-extract.tech,
* nominal). Each plate is 1.2 um wider than its capacitor after the 0.6 um Metal5 enclosure.
Cbottom_ap ap vss 47f $ one 74.2 um plate, 39 fF area and 8 fF outline
Cbottom_an an vss 47f $ one 74.2 um plate, 39 fF area and 8 fF outline
Cbottom_fp fp vss 3f $ one plate, 1.4 fF area and 1.5 fF edge
Cbottom_fn fn vss 3f $ one plate, 1.4 fF area and 1.5 fF edge

.ends network
