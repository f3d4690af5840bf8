.subckt network ap an xp xn fp fn outp outn vcm hold en1 en1b en2 en2b en4 en4b vdd vss vbn

* INPUT CAPACITORS
* Each Cin is one 8 pF plate rather than 32 unit cells, because every cap_cmim carries a 55 mOhm series resistor
* and 33 of them on xp left its .op unresolved next to the 10 GOhm pseudo-resistor. The kit draws the mismatch from
* the area, so the ratio spread is that of 32 units, and the side is set so the ratio stays exactly 32.
* The top plate goes to xp/xn to keep the bottom-plate parasitic on the driven side.
xcin_p xp ap cap_cmim w=73u l=73u $ 8005 fF with the 40 aF/um edge term
xcin_n xn an cap_cmim w=73u l=73u $ 8005 fF with the 40 aF/um edge term

* FEEDBACK CAPACITORS
* A 125 fF unit is always in, and banks of one, two and four units are added for gains 32, 16 and 8. Each bank
* is one plate, because every cap_cmim brings a series resistor onto xp (see the note on Cin). Top plates stay on
* xp/xn, so no switch touches the islands. A bank that is out has its bottom plate on vss and adds to Cp.
xcfb_p xp fp cap_cmim w=9.08u l=9.08u $ 125.1 fF, Cin/64 with the edge term
xbank1_p xp bank1_p cap_cmim w=9.08u l=9.08u $ one unit
xbank2_p xp bank2_p cap_cmim w=12.86u l=12.86u $ two units, 250.2 fF
xbank4_p xp bank4_p cap_cmim w=18.21u l=18.21u $ four units, 500.3 fF
xcfb_n xn fn cap_cmim w=9.08u l=9.08u $ as xcfb_p
xbank1_n xn bank1_n cap_cmim w=9.08u l=9.08u $ as xbank1_p
xbank2_n xn bank2_n cap_cmim w=12.86u l=12.86u $ as xbank2_p
xbank4_n xn bank4_n cap_cmim w=18.21u l=18.21u $ as xbank4_p

* BANK SWITCHES
* A transmission gate joins the bottom plate to fp/fn, and an NMOS grounds it when the bank is out. The gates
* move only with g1 g0, so their charge lands once on driven nodes.
xbank1_p_n bank1_p en1 fp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ a few kOhm, ns against 125 fF
xbank1_p_p bank1_p en1b fp vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ twice n for mid-rail
xbank1_p_off bank1_p en1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds the plate only
xbank2_p_n bank2_p en2 fp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as bank 1
xbank2_p_p bank2_p en2b fp vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ as bank 1
xbank2_p_off bank2_p en2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as xbank1_p_off
xbank4_p_n bank4_p en4 fp vss sg13_hv_nmos w=2u l=0.45u ng=1 $ twice bank 1 for 500 fF
xbank4_p_p bank4_p en4b fp vdd sg13_hv_pmos w=4u l=0.45u ng=1 $ twice bank 1
xbank4_p_off bank4_p en4b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as xbank1_p_off
xbank1_n_n bank1_n en1 fn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as the p side
xbank1_n_p bank1_n en1b fn vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ as xbank1_p_p
xbank1_n_off bank1_n en1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as xbank1_p_off
xbank2_n_n bank2_n en2 fn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xbank2_p_n
xbank2_n_p bank2_n en2b fn vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ as xbank2_p_p
xbank2_n_off bank2_n en2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as xbank2_p_off
xbank4_n_n bank4_n en4 fn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ as xbank4_p_n
xbank4_n_p bank4_n en4b fn vdd sg13_hv_pmos w=4u l=0.45u ng=1 $ as xbank4_p_p
xbank4_n_off bank4_n en4b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as xbank4_p_off

* RESET SWITCHES
* While hold is high every plate of Cin and Cfb sits at vcm, so neither capacitor holds charge when it falls,
* and the outputs are held together because nothing else holds their difference in the gap state. hold comes
* from the clock driver, so the switches open at the clk edge that restarts the clock and not while it waits. NMOS alone
* serves, since every node is near mid-rail. The island switches are small to keep their charge off xp/xn.
xreset_ap ap hold vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ with xreset_xp empties 8 pF in under 1 us
xreset_an an hold vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xreset_ap
xreset_xp xp hold vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum, 0.1 fC of channel charge
xreset_xn xn hold vcm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ as xreset_xp
xreset_fp fp hold vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ up to 1 pF of Cfb
xreset_fn fn hold vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xreset_fp
xreset_out outp hold outn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ outputs held together, CMFB keeps the level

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
Cbottom_fp fp vss 2f $ unit plate, 0.7 fF area and 1.1 fF edge
Cbottom_fn fn vss 2f $ unit plate, 0.7 fF area and 1.1 fF edge
Cbottom_bank1_p bank1_p vss 7f $ unit plate 2 fF and 5 fF of routing to the switches
Cbottom_bank2_p bank2_p vss 8f $ 14.1 um plate 3 fF and routing
Cbottom_bank4_p bank4_p vss 10f $ 19.4 um plate 5 fF and routing
Cbottom_bank1_n bank1_n vss 7f $ as the p side
Cbottom_bank2_n bank2_n vss 8f
Cbottom_bank4_n bank4_n vss 10f

.ends network
