.subckt clocks vdd vss clk rst ph1 ph1b ph2 ph2b

* INPUT BUFFER
* The pull-up of the first inverter is kept weak so that clk_bar rises late by about
* one inverter delay, which matches the extra stage in front of clk_true and keeps ph1
* and ph2 equally wide.
xinput1_n clk_bar clk vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ light load, fast fall
xinput1_p clk_bar clk vdd vdd sg13_hv_pmos w=0.8u l=0.45u ng=1 $ slow rise balances the clk_true stage
xinput2_n clk_true clk_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ drives one NOR input only
xinput2_p clk_true clk_bar vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n for equal edges

* NOR LATCH
xnor1_clk_n latch1 clk_bar vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ pull-down into one inverter
xnor1_feedback_n latch1 feedback2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ same as clk pull-down
xnor1_clk_p stack1 clk_bar vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ two in series, 5 times n
xnor1_feedback_p latch1 feedback2 stack1 vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ two in series, 5 times n
xnor2_clk_n latch2 clk_true vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ mirror of latch1
xnor2_feedback_n latch2 feedback1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ mirror of latch1
xnor2_clk_p stack2 clk_true vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ mirror of latch1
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

.ends clocks
