.subckt bias vdd vss iref vbp vbpc vbnc vbn vcm

* INPUT MIRROR
xin iref iref vss vss sg13_hv_nmos w=5u l=8u ng=1 $ core sink unit, takes the 5 uA reference
xlink iref vbn vss rsil w=1u l=4u $ about 40 ohm, pin and line are one net

* P SOURCE BIAS
xnp vbp vbn vss vss sg13_hv_nmos w=5u l=8u ng=1 $ sink unit, 5 uA
xpd vbp vbp vdd vdd sg13_hv_pmos w=16u l=6u ng=2 $ source unit as diode

* N CASCODE BIAS
* A plain long diode tracks the sink Vdsat over the corners better than a
* cascode replica on a triode device, which moves with 1/mobility.
xpn vbnc vbp vdd vdd sg13_hv_pmos w=12u l=6u ng=2 $ 3/4 source unit, 3.75 uA
xnd vbnc vbnc vss vss sg13_hv_nmos w=0.95u l=10u ng=1 $ folding node at sink Vdsat plus 0.15 to 0.22 V, l at the model limit

* P CASCODE BIAS
xnc vbpc vbn vss vss sg13_hv_nmos w=3.75u l=8u ng=1 $ 3/4 sink unit, 3.75 uA
xpa vbpc vbpc py vdd sg13_hv_pmos w=5u l=2u ng=1 $ half a core cascode finger, same current density
xpb py vbpc vdd vdd sg13_hv_pmos w=2.2u l=6u ng=1 $ triode, P source drain sits Vdsat plus 0.14 to 0.17 V below vdd

* COMMON-MODE DIVIDER
xrtop1 vdd ct vss rhigh w=0.5u l=100u $ 320 kohm segment, four draw 2.6 uA at 3.3 V
xrtop2 ct vcm vss rhigh w=0.5u l=100u $ equal segments keep the halves matched
xrbot1 vcm cb vss rhigh w=0.5u l=100u $ same segment
xrbot2 cb vss vss rhigh w=0.5u l=100u $ same segment

* DECOUPLING
* Bottom plates go to the rails so that their substrate capacitance stays off the lines.
xcbn vbn vss cap_cmim w=36u l=36u $ 1.9 pF
xcbnc vbnc vss cap_cmim w=36u l=36u $ 1.9 pF
xcbp vbp vdd cap_cmim w=36u l=36u $ 1.9 pF, holds source Vsg against supply ripple
xcbpc vbpc vdd cap_cmim w=36u l=36u $ 1.9 pF
xccmt vcm vdd cap_cmim w=36u l=36u $ equal to xccmb so that vcm follows vdd/2
xccmb vcm vss cap_cmim w=36u l=36u $ 3.9 pF in all absorbs the 100 fF sampling kick
.ends bias
