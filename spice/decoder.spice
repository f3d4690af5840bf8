.subckt decoder vdd vss g1 g0 en1 en1b en2 en2b en4 en4b

* BANK ENABLES
* g1 g0 = 00, 01, 10, 11 give gains 8, 16, 32 and 64, so bank 1 is in unless both are high, bank 2 while g1 is
* low and bank 4 only for 00. Every gate is minimum length, since the inputs are static.
xnand_pd_g1 nand_mid g1 vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ two in series, twice the inverter n
xnand_pd_g0 en1 g0 nand_mid vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ as xnand_pd_g1
xnand_pu_g1 en1 g1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ as the inverter p
xnand_pu_g0 en1 g0 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ as xnand_pu_g1
xinv1_n en1b en1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small, it loads only switch gates
xinv1_p en1b en1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ 2.5 times n for equal edges

xinv2_n en2 g1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as xinv1_n
xinv2_p en2 g1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ as xinv1_p
xinv2b_n en2b en2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as xinv1_n
xinv2b_p en2b en2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ as xinv1_p

xnor_pd_g1 en4 g1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the inverter n
xnor_pd_g0 en4 g0 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the inverter n
xnor_pu_g1 nor_mid g1 vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ two in series, twice the inverter p
xnor_pu_g0 en4 g0 nor_mid vdd sg13_hv_pmos w=3u l=0.45u ng=1 $ as xnor_pu_g1
xinv4_n en4b en4 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as xinv1_n
xinv4_p en4b en4 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 $ as xinv1_p

.ends decoder
