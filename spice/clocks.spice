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
* hold follows rst up at once and comes down at the first clk edge of either direction with rst low, so the
* clock restarts with a whole phase 1 after a rising edge or a whole phase 2 after a falling one, at most
* half a period after rst falls. Each flop is set by rst itself, so a pulse shorter than a period also ends on
* an edge. Their own clock gate keeps the loads of clk_bar and clk_true as they were, and it clocks the flops
* only while hold is high, so that in normal operation they stay still at the chop edges.
xflop_clk1_n flop_clk_bar clk flop_gate vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ NAND of clk and hold, twice n in series
xflop_clk1_hold_n flop_gate hold vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ as xflop_clk1_n
xflop_clk1_p flop_clk_bar clk vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times the inverter n
xflop_clk1_hold_p flop_clk_bar hold vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ as xflop_clk1_p
xflop_clk2_n flop_clk flop_clk_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ minimum, static logic
xflop_clk2_p flop_clk flop_clk_bar vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n for equal edges

* rising-edge flop, master open while clk is low
* Every latch is skewed towards the released state (weak inverter pull-ups, NOR gates with strong PMOS and
* weak NMOS) and preset by the caps below, so that the operating point and a supply ramp with rst low come up
* released. The static benches hold clk high, and a held clock there would leave the OTA without gain.
xmaster_in_n master flop_clk_bar rst vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ minimum pass gate
xmaster_in_p master flop_clk rst vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n
xmaster_nor_rst_n master_bar rst vss vss sg13_hv_nmos w=0.3u l=2u ng=1 $ weak pull-down, see above
xmaster_nor_n master_bar master vss vss sg13_hv_nmos w=0.3u l=2u ng=1 $ weak pull-down, see above
xmaster_nor_rst_p master_stack rst vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 $ strong pull-up, see above
xmaster_nor_p master_bar master master_stack vdd sg13_hv_pmos w=6u l=0.45u ng=1 $ strong pull-up, see above
xmaster_back_n master_back master_bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ strong pull-down
xmaster_back_p master_back master_bar vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 $ weak pull-up, see above
xmaster_keep_n master flop_clk master_back vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ minimum pass gate
xmaster_keep_p master flop_clk_bar master_back vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n

* rising-edge flop, slave open while clk is high
xslave_in_n slave flop_clk master_bar vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ minimum pass gate
xslave_in_p slave flop_clk_bar master_bar vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n
xslave_out_n held slave vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ strong pull-down
xslave_out_p held slave vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 $ weak pull-up, as in the master
xslave_nor_rst_n rise_free rst vss vss sg13_hv_nmos w=0.3u l=2u ng=1 $ weak pull-down, see above
xslave_nor_n rise_free held vss vss sg13_hv_nmos w=0.3u l=2u ng=1 $ weak pull-down, see above
xslave_nor_rst_p slave_stack rst vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 $ strong pull-up, see above
xslave_nor_p rise_free held slave_stack vdd sg13_hv_pmos w=6u l=0.45u ng=1 $ strong pull-up, see above
xslave_keep_n slave flop_clk_bar rise_free vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ minimum pass gate
xslave_keep_p slave flop_clk rise_free vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n

* falling-edge flop, the same with the clock phases swapped
xfall_master_in_n fall_master flop_clk rst vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the rising-edge flop
xfall_master_in_p fall_master flop_clk_bar rst vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xfall_master_nor_rst_n fall_master_bar rst vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xfall_master_nor_n fall_master_bar fall_master vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xfall_master_nor_rst_p fall_master_stack rst vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
xfall_master_nor_p fall_master_bar fall_master fall_master_stack vdd sg13_hv_pmos w=6u l=0.45u ng=1
xfall_master_back_n fall_master_back fall_master_bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xfall_master_back_p fall_master_back fall_master_bar vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1
xfall_master_keep_n fall_master flop_clk_bar fall_master_back vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xfall_master_keep_p fall_master flop_clk fall_master_back vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xfall_slave_in_n fall_slave flop_clk_bar fall_master_bar vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xfall_slave_in_p fall_slave flop_clk fall_master_bar vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xfall_slave_out_n fall_held fall_slave vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xfall_slave_out_p fall_held fall_slave vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1
xfall_slave_nor_rst_n fall_free rst vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xfall_slave_nor_n fall_free fall_held vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xfall_slave_nor_rst_p fall_slave_stack rst vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
xfall_slave_nor_p fall_free fall_held fall_slave_stack vdd sg13_hv_pmos w=6u l=0.45u ng=1
xfall_slave_keep_n fall_slave flop_clk fall_free vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xfall_slave_keep_p fall_slave flop_clk_bar fall_free vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

* power-up preset
xpreset_master master vss cap_cmim w=3u l=3u $ 14 fF, outweighs the pass-gate junctions to vdd
xpreset_master_bar master_bar vdd cap_cmim w=3u l=3u $ 14 fF, the opposite side
xpreset_held held vss cap_cmim w=3u l=3u $ as xpreset_master
xpreset_rise_free rise_free vdd cap_cmim w=3u l=3u $ as xpreset_master_bar
xpreset_fall_master fall_master vss cap_cmim w=3u l=3u $ as xpreset_master
xpreset_fall_master_bar fall_master_bar vdd cap_cmim w=3u l=3u $ as xpreset_master_bar
xpreset_fall_held fall_held vss cap_cmim w=3u l=3u $ as xpreset_master
xpreset_fall_free fall_free vdd cap_cmim w=3u l=3u $ as xpreset_master_bar

* hold driver
* Released as soon as either flop has seen its edge with rst low.
xhold_rise_n hold rise_free vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ four latch gates, about 35 fF
xhold_fall_n hold fall_free vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xhold_rise_n
xhold_rise_p hold_stack rise_free vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 $ two in series, 2.5 times n each
xhold_fall_p hold fall_free hold_stack vdd sg13_hv_pmos w=5u l=0.45u ng=1 $ as xhold_rise_p

.ends clocks
