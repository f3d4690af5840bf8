.subckt clocks vdd vss clk rst ph1 ph1b ph2 ph2b hold

* INPUT BUFFER
* The pull-up of the first inverter is kept weak so that clk_bar rises late by about
* one inverter delay, which matches the extra stage in front of clk_true and keeps ph1
* and ph2 equally wide.
xinput1_n clk_bar clk vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ light load, fast fall
xinput1_p clk_bar clk vdd vdd sg13_hv_pmos w=0.8u l=0.45u ng=1 $ slow rise balances the clk_true stage
xinput2_n clk_true clk_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ drives one NOR input only
xinput2_p clk_true clk_bar vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n for equal edges

* NOR LATCH
* hold is the third input of each latch and pulls both low at once, the state of the non-overlap gap.
xnor1_clk_n latch1 clk_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ pull-down into one inverter
xnor1_feedback_n latch1 feedback2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ same as clk pull-down
xnor1_hold_n latch1 hold vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ same as clk pull-down
xnor1_hold_p hold1 hold vdd vdd sg13_hv_pmos w=12u l=0.45u ng=1 $ wide, so the stack and the edges stay as with two
xnor1_clk_p stack1 clk_bar hold1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ 5 times n, wider would load clk_bar
xnor1_feedback_p latch1 feedback2 stack1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ 5 times n, wider would slow feedback2 and the gap
xnor2_clk_n latch2 clk_true vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ mirror of latch1
xnor2_feedback_n latch2 feedback1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ mirror of latch1
xnor2_hold_n latch2 hold vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ mirror of latch1
xnor2_hold_p hold2 hold vdd vdd sg13_hv_pmos w=12u l=0.45u ng=1 $ mirror of latch1
xnor2_clk_p stack2 clk_true hold2 vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ mirror of latch1
xnor2_feedback_p latch2 feedback1 stack2 vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ mirror of latch1

* PHASE 1 BUFFER
xdrive1_n drive1 latch1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ fanout about 5 into output stage
xdrive1_p drive1 latch1 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 $ 2.5 times n for equal edges
xdrive1b_n drive1b drive1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ same as drive1, one stage of skew
xdrive1b_p drive1b drive1 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 $ 2.5 times n for equal edges
xout1_n ph1 drive1 vss vss sg13_hv_nmos w=3u l=0.45u ng=2 $ 0.5 pF edge under 2 ns at ss
xout1_p ph1 drive1 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4 $ 2.7 times n for equal edges
xout1b_n ph1b drive1b vss vss sg13_hv_nmos w=3u l=0.45u ng=2 $ same load as ph1
xout1b_p ph1b drive1b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4 $ same load as ph1

* PHASE 2 BUFFER
xdrive2_n drive2 latch2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ mirror of phase 1
xdrive2_p drive2 latch2 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 $ mirror of phase 1
xdrive2b_n drive2b drive2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ mirror of phase 1
xdrive2b_p drive2b drive2 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 $ mirror of phase 1
xout2_n ph2 drive2 vss vss sg13_hv_nmos w=3u l=0.45u ng=2 $ mirror of phase 1
xout2_p ph2 drive2 vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4 $ mirror of phase 1
xout2b_n ph2b drive2b vss vss sg13_hv_nmos w=3u l=0.45u ng=2 $ mirror of phase 1
xout2b_p ph2b drive2b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4 $ mirror of phase 1

* FEEDBACK DELAY
* The delay is sensed on the loaded output line itself, so the other phase cannot
* start before this one has actually fallen.
xdelay1a_n delay1 ph1 vss vss sg13_hv_nmos w=0.3u l=5.5u ng=1 $ long channel, about 4 ns per stage
xdelay1a_p delay1 ph1 vdd vdd sg13_hv_pmos w=1u l=5.5u ng=1 $ 3.3 times n, weak long-channel pmos
xdelay1b_n feedback1 delay1 vss vss sg13_hv_nmos w=0.3u l=5.5u ng=1 $ long channel, about 4 ns per stage
xdelay1b_p feedback1 delay1 vdd vdd sg13_hv_pmos w=1u l=5.5u ng=1 $ 3.3 times n, weak long-channel pmos
xdelay2a_n delay2 ph2 vss vss sg13_hv_nmos w=0.3u l=5.5u ng=1 $ mirror of phase 1
xdelay2a_p delay2 ph2 vdd vdd sg13_hv_pmos w=1u l=5.5u ng=1 $ mirror of phase 1
xdelay2b_n feedback2 delay2 vss vss sg13_hv_nmos w=0.3u l=5.5u ng=1 $ mirror of phase 1
xdelay2b_p feedback2 delay2 vdd vdd sg13_hv_pmos w=1u l=5.5u ng=1 $ mirror of phase 1

* RESET HOLD
* stored_bar follows clk_bar while rst is high and keeps its value once rst falls. hold stays high until clk
* differs from the stored value, so the clock restarts at the first edge of either direction, also after a rst
* pulse that holds no edge. The comparison sits in the pull-up of release with the clock gates next to vdd, so
* with rst low its nodes stay at vdd while clk switches.
* The falling-edge branch takes clk_true, which falls only after clk_bar has risen, so that latch1 stays low
* as hold falls.
* stored is sized to come up low at power-up, and with clk high that clears hold. The static benches hold clk
* high, and a held clock there would leave the OTA without gain.
xstore_pass_n stored_bar rst clk_bar vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 1.7 V high at ss_cold against the keeper, over the inverter threshold
xstore_n stored stored_bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ low threshold for the passed high
xstore_p stored stored_bar vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 $ weak, so stored_bar wins at power-up
xstore_keep_n stored_bar stored vss vss sg13_hv_nmos w=0.3u l=5u ng=1 $ weak, the pass gate overrides it
xstore_keep_p stored_bar stored vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ stronger than xstore_p, so stored_bar comes up high

* set and clear
* With a 1 um set device, gear stopped with "timestep too small" 1.8 ns into the rst edge in one of 20 mismatch
* runs at ff_cold. The long device lets release fall more slowly, and hold still rises within 4 ns.
xset_n release rst vss vss sg13_hv_nmos w=0.6u l=2u ng=1 $ long, see above; five times the keeper
xclear_p clear rst vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ clears only with rst low
xclear_fall_clk_p clear_fall clk_true clear vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small load on clk_true
xclear_fall_stored_p release stored_bar clear_fall vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ clk was high
xclear_rise_clk_p clear_rise clk_bar clear vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small load on clk_bar
xclear_rise_stored_p release stored clear_rise vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ clk was low
xrelease_keep_n release hold vss vss sg13_hv_nmos w=0.3u l=4u ng=1 $ weak, the clear stack overrides it
xrelease_keep_p release hold vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 $ weak, rst overrides it

* hold driver
xhold_n hold release vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ four latch gates and seven reset switches
xhold_p hold release vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ rises in about 1 ns, as the earlier hold did

.ends clocks
